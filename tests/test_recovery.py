"""The release and panel_switch benches, run on a single-pole follower stand-in whose recovery is known by hand."""

import math
import re

import jinja2
import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from abbuf import benches

import test_benches as bench_tests


RELEASE = benches.RELEASE
PANEL = benches.PANEL_SWITCH
VDD = benches.COMMON["vdd"]
SWITCH_OHM = 1
RELEASE_LIMIT_US = 2000
PANEL_LIMIT_US = 100
FARADS = {"2p": 2e-12, "10p": 10e-12, "100p": 100e-12, "1n": 1e-9}


# running a deck on the stand-in

def simulate(request, bench, tag="", before_tran=(), standin="recovery", allowed_errors=(), **params):
    """The bench tests' runner, with the single-pole follower as the default stand-in."""
    return bench_tests.simulate(request, bench, standin, tag, before_tran, allowed_errors, **params)


def assert_refused(run, name, words):
    assert name not in run.figures, f"{name} = {run.figures.get(name)} printed"
    assert any(name in line and words in line for line in run.errors), run.log[-2000:]


# hand calculations

def release_us(ro, cload="10p", vin=1.1, rail=0, vos_mv=0.0):
    """The pull settles OUT towards the divider of ro and the pull resistor, and OUT returns with tau = ro*C."""
    farads = FARADS[cload]
    final = vin + vos_mv * 1e-3
    pull_ohm = RELEASE["pull_ohm"] + SWITCH_OHM
    pulled = (final * pull_ohm + rail * VDD * ro) / (pull_ohm + ro)
    tau_pull = ro * pull_ohm / (ro + pull_ohm) * farads
    released = pulled + (final - pulled) * math.exp(-RELEASE["pull_us"] * 1e-6 / tau_pull)
    edge = vin + math.copysign(RELEASE["band_fraction"] * vin, released - vin)
    return ro * farads * math.log((released - final) / (edge - final)) * 1e6


def panel_error(time_us, ro, cload="100p", vin=1.1, rail=1):
    """OUT minus INP after the joining, from the two-capacitor network of ro, cload, the line resistor and the line."""
    c_out, c_line = FARADS[cload], FARADS[PANEL["line_cap"]]
    line_ohm = PANEL["line_ohm"] + SWITCH_OHM
    system = np.array([[-(1 / ro + 1 / line_ohm) / c_out, 1 / (line_ohm * c_out)],
                       [1 / (line_ohm * c_line), -1 / (line_ohm * c_line)]])
    rates, modes = np.linalg.eig(system)
    weights = np.linalg.solve(modes, [0.0, rail * VDD - vin])
    time = np.atleast_1d(time_us) * 1e-6
    return (modes[0] * weights) @ np.exp(np.outer(rates, time))


def panel_us(ro, **network):
    vin = network.get("vin", 1.1)
    band = PANEL["band_fraction"] * vin
    time_us = np.linspace(0, PANEL["window_us"], 300001)
    outside = np.nonzero(np.abs(panel_error(time_us, ro, **network)) > band)[0]
    last = outside[-1]
    return brentq(lambda t: abs(panel_error(t, ro, **network)[0]) - band, time_us[last], time_us[last + 1])


def ring_gain(ring_hz, ro, cload, line=False):
    """The share of the stand-in's series sine that reaches OUT through ro into the load."""
    omega = 2 * math.pi * ring_hz
    admittance = 1j * omega * FARADS[cload]
    if line:
        admittance += 1 / (PANEL["line_ohm"] + 1 / (1j * omega * FARADS[PANEL["line_cap"]]))
    return abs(1 / (1 + ro * admittance))


def test_panel_network_against_integration():
    ro, vin, rail = 10e3, 1.1, 1
    c_out, c_line, line_ohm = FARADS["100p"], FARADS[PANEL["line_cap"]], PANEL["line_ohm"] + SWITCH_OHM

    def slopes(_, state):
        out, line = state
        return [((vin - out) / ro - (out - line) / line_ohm) / c_out, (out - line) / (line_ohm * c_line)]

    time_us = np.array([0.5, 5, 50, 200])
    solved = solve_ivp(slopes, (0, 200e-6), [vin, rail * VDD], t_eval=time_us * 1e-6, rtol=1e-10, atol=1e-12)
    assert panel_error(time_us, ro, vin=vin, rail=rail) == pytest.approx(solved.y[0] - vin, rel=1e-5, abs=1e-9)


# rendering

@pytest.mark.parametrize("bench", ["release", "panel_switch"])
def test_deck_renders_with_parameters_and_origin(bench):
    text = benches.render(bench)
    lines = text.split("\n")
    assert lines[0].startswith("* lcdbuf recovery ")
    assert lines[1] == f"* generated from templates/bench/{bench}.sp.j2 by abbuf.benches"
    assert "\nxdut vlcd 0 inp inn out lcdbuf\n" in text and "\nvloop out inn 0\n" in text and "\nvinp inp 0 {vin}\n" in text
    assert re.search(r"(?m)^\.param vdd=3\.3 vin=\S+ cload=\S+ rail=[01]$", text)
    assert "{rail*vdd}" in text and "{cload}" in text
    assert ".options reltol=1e-4" in text and ".temp" not in text
    assert (benches.BENCHES / f"{bench}.sp").read_text() == text, f"benches/{bench}.sp is stale"


@pytest.mark.parametrize("bench, key", [("release", "pull_us"), ("panel_switch", "line_cap")])
def test_missing_setting_fails_to_render(monkeypatch, bench, key):
    monkeypatch.setitem(benches.SETTINGS, bench, {name: value for name, value in benches.SETTINGS[bench].items() if name != key})
    with pytest.raises(jinja2.UndefinedError, match=key):
        benches.render(bench)


# release

@pytest.mark.parametrize("ro, cload, vin, rail", [(10e6, "2p", 1.1, 0), (1e6, "10p", 1.1, 1), (300e3, "100p", 2.2, 1),
                                                  (300e3, "100p", 2.2, 0)])
def test_release_matches_single_pole_follower(request, ro, cload, vin, rail):
    run = simulate(request, "release", standin_ro=ro, cload=cload, vin=vin, rail=rail)
    assert run["t_release_us"] == pytest.approx(release_us(ro, cload, vin, rail), abs=RELEASE["max_step_us"])
    assert run["ripple_mv"] == pytest.approx(0, abs=0.01)


def test_release_from_either_rail_mirrors_at_half_vlcd(request):
    low = simulate(request, "release", "_rail0", standin_ro=1e6, vin=1.65, rail=0)
    high = simulate(request, "release", "_rail1", standin_ro=1e6, vin=1.65, rail=1)
    assert low["t_release_us"] == pytest.approx(high["t_release_us"], abs=RELEASE["max_step_us"])
    assert low["t_release_us"] == pytest.approx(release_us(1e6, "10p", 1.65, 0), abs=RELEASE["max_step_us"])


@pytest.mark.parametrize("target_us", [RELEASE_LIMIT_US - 40, RELEASE_LIMIT_US + 40], ids=["inside", "past"])
def test_release_either_side_of_the_row_limit(request, target_us):
    ro = brentq(lambda ohms: release_us(ohms, "100p", 1.1, 1) - target_us, 1e6, 1e7)
    run = simulate(request, "release", standin_ro=ro, cload="100p", vin=1.1, rail=1)
    assert run["t_release_us"] == pytest.approx(target_us, rel=0.005)
    assert (run["t_release_us"] <= RELEASE_LIMIT_US) == (target_us < RELEASE_LIMIT_US)
    assert run["ripple_mv"] < RELEASE["ripple_mv"]


# The sine is set so that OUT carries OUT_MV peak to peak.
@pytest.mark.parametrize("out_mv", [2.2, 1.8])
def test_release_ripple_limit(request, out_mv):
    ring_mv = out_mv / ring_gain(1e6, 10e3, "10p")
    run = simulate(request, "release", standin_ro=10e3, standin_ring_mv=ring_mv, standin_ring_hz=1e6, cload="10p", vin=1.1, rail=0)
    assert run["ripple_mv"] == pytest.approx(out_mv, rel=0.02)
    if out_mv <= RELEASE["ripple_mv"]:
        assert run["t_release_us"] > 0
    else:
        assert_refused(run, "t_release_us", "still moves")


# The breakpoints every 100 ns over the tail read a ring of 5.7 MHz at 0.9 to 1 of its height, so a 2.2 mV ring
# still fails.
@pytest.mark.parametrize("out_mv", [2.2, 1.8])
def test_release_reads_a_fast_ring(request, out_mv):
    ring_mv = out_mv / ring_gain(5.7e6, 10e3, "10p")
    run = simulate(request, "release", standin_ro=10e3, standin_ring_mv=ring_mv, standin_ring_hz=5.7e6, cload="10p", vin=1.1, rail=0)
    assert 0.9 * out_mv <= run["ripple_mv"] <= 1.001 * out_mv
    if out_mv > RELEASE["ripple_mv"]:
        assert_refused(run, "t_release_us", "still moves")
    else:
        assert run["t_release_us"] > 0


@pytest.mark.parametrize("vos_mv", [RELEASE["level_mv"] - 0.1, RELEASE["level_mv"] + 0.1, -RELEASE["level_mv"] - 0.1])
def test_release_final_level_limit(request, vos_mv):
    run = simulate(request, "release", standin_ro=1e6, standin_vos_mv=vos_mv, vin=1.1, rail=1)
    if abs(vos_mv) <= RELEASE["level_mv"]:
        assert run["t_release_us"] == pytest.approx(release_us(1e6, "10p", 1.1, 1, vos_mv), abs=RELEASE["max_step_us"])
    else:
        assert_refused(run, "t_release_us", "from INP")
    assert run["ripple_mv"] == pytest.approx(0, abs=0.01)


def test_release_that_never_leaves_the_band_is_refused(request):
    assert_refused(simulate(request, "release", standin_ro=1, vin=1.1, rail=1), "t_release_us", "never left")


def test_release_back_in_the_band_before_the_release_takes_no_time(request):
    run = simulate(request, "release", standin="recovery_early", vin=1.1, rail=1)
    assert run["t_release_us"] == 0
    assert run["ripple_mv"] == pytest.approx(0, abs=0.01)


def test_release_to_a_level_between_the_rails_is_refused(request):
    run = simulate(request, "release", standin_ro=1e6, vin=1.1, rail=0.5)
    assert_refused(run, "t_release_us", "neither VSS nor VLCD")
    assert "ripple_mv" not in run.figures


# panel edge

@pytest.mark.parametrize("ro, vin, rail", [(10e3, 1.1, 1), (3e3, 2.2, 0), (1e3, 1.65, 1), (1e3, 1.65, 0)])
def test_panel_matches_two_capacitor_network(request, ro, vin, rail):
    run = simulate(request, "panel_switch", standin_ro=ro, vin=vin, rail=rail)
    assert run["t_panel_us"] == pytest.approx(panel_us(ro, vin=vin, rail=rail), abs=PANEL["max_step_us"])
    assert run["ripple_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("target_us", [PANEL_LIMIT_US - 4, PANEL_LIMIT_US + 4], ids=["inside", "past"])
def test_panel_either_side_of_the_row_limit(request, target_us):
    ro = brentq(lambda ohms: panel_us(ohms) - target_us, 3e3, 30e3)
    run = simulate(request, "panel_switch", standin_ro=ro, vin=1.1, rail=1)
    assert run["t_panel_us"] == pytest.approx(target_us, rel=0.005)
    assert (run["t_panel_us"] <= PANEL_LIMIT_US) == (target_us < PANEL_LIMIT_US)


# The breakpoints every 20 ns over the tail read a ring of 5.7 MHz within 2% of its height.
@pytest.mark.parametrize("out_mv, ring_hz", [(2.2, 1e6), (1.8, 1e6), (2.2, 5.7e6), (1.8, 5.7e6)])
def test_panel_ripple_limit(request, out_mv, ring_hz):
    ring_mv = out_mv / ring_gain(ring_hz, 100, "100p", line=True)
    run = simulate(request, "panel_switch", standin_ro=100, standin_ring_mv=ring_mv, standin_ring_hz=ring_hz, vin=1.1, rail=1)
    assert run["ripple_mv"] == pytest.approx(out_mv, rel=0.02)
    if out_mv <= PANEL["ripple_mv"]:
        assert run["t_panel_us"] > 0
    else:
        assert_refused(run, "t_panel_us", "still moves")


@pytest.mark.parametrize("vos_mv, accepted", [(PANEL["level_mv"] - 0.1, True), (PANEL["level_mv"] + 0.1, False),
                                              (-PANEL["level_mv"] - 0.1, False)])
def test_panel_final_level_limit(request, vos_mv, accepted):
    run = simulate(request, "panel_switch", standin_ro=10e3, standin_vos_mv=vos_mv, vin=1.1, rail=1)
    if accepted:
        assert run["t_panel_us"] > 0
    else:
        assert_refused(run, "t_panel_us", "from INP")


def test_panel_that_never_leaves_the_band_is_refused(request):
    assert_refused(simulate(request, "panel_switch", standin_ro=1e-3, vin=1.1, rail=1), "t_panel_us", "never left")


def test_panel_line_between_the_rails_is_refused(request):
    assert_refused(simulate(request, "panel_switch", standin_ro=10e3, vin=1.1, rail=0.5), "t_panel_us", "neither VSS nor VLCD")


# transient guards

@pytest.mark.parametrize("bench, figure, stop", [("release", "t_release_us", "1e-3"), ("panel_switch", "t_panel_us", "200e-6")])
def test_transient_stopped_early_prints_no_figure(request, bench, figure, stop):
    run = simulate(request, bench, before_tran=[f"stop when time > {stop}"], allowed_errors=(bench_tests.INTERRUPTED,),
                   standin_ro=10e3, vin=1.1)
    assert_refused(run, figure, "transient stopped")
    assert "ripple_mv" not in run.figures
