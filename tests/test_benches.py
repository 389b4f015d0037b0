"""Benches rendered from templates/bench, run on ideal stand-ins whose figures are known by hand."""

import math
import re
import subprocess
import sys
import tomllib

import jinja2
import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq, minimize_scalar

from abbuf import benches, ngspice

ROOT = benches.ROOT
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "runs" / "benches"
# a bench refuses a figure with "Error: NAME not measured, REASON"
REFUSAL = r"^\s*Error: \w+ not measured, "
# ngspice's own line when a stop condition ends the transient
INTERRUPTED = r"^\s*tran simulation interrupted\s*$"
# and the measurements past the stop that startup_slow then fails on
PAST_THE_STOP = (INTERRUPTED, r"^\s*Error: measure\s+\w+\s+find\(AT\) : out of interval\s*$",
                 r'^\s*Error: RHS "100\*abs\(out_at_check - vlcd_at_check/3\)/\(vlcd_at_check/3\)" invalid\s*$')
BOLTZMANN = 1.380649e-23
KELVIN = 273.15 + 27

SETTLE = benches.SETTLE
STARTUP = benches.STARTUP
STEP = benches.STEP
SETTLE_BAND = SETTLE["band_fraction"] * (SETTLE["high"] - SETTLE["low"])
SETTLE_QUIET_US = (1 - SETTLE["quiet_fraction"]) * SETTLE["window_us"]
SLOW = benches.SETTINGS["startup_slow"]
STARTUP_QUIET_US = (1 - STARTUP["quiet_fraction"]) * STARTUP["window_us"]
LEVEL_LIMIT_MV = 1e3 * SETTLE["level_fraction"] * (SETTLE["high"] - SETTLE["low"])


# running a deck on a stand-in

class Run:
    def __init__(self, run):
        self.log = run.log
        self.figures = run.figures
        self.errors = [line for line in run.log.split("\n") if re.match(r"\s*Error\b", line)]

    def __getitem__(self, name):
        assert name in self.figures, f"{name} not printed; errors: {self.errors}"
        return self.figures[name]


def simulate(request, bench, standin, tag="", before_tran=(), allowed_errors=(), **params):
    """Render BENCH with the stand-in as its cell, append .param lines (the last one wins) and run ngspice in a folder of its own.

    The bench's own refusals pass the runner, so the tests can read which one was given. Any other error line fails the
    run unless it matches one of ALLOWED_ERRORS.
    """
    lines = benches.render(bench, cell_include=str(CASES / f"standin_{standin}.spice")).rstrip("\n").split("\n")
    assert lines[-1] == ".end"
    lines[-1:] = [f".param {name}={value}" for name, value in params.items()] + [".end"]
    if before_tran:
        first_tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
        lines[first_tran:first_tran] = list(before_tran)
    folder = RUNS / re.sub(r"[^\w.-]", "_", request.node.name + tag)
    return Run(ngspice.run("\n".join(lines) + "\n", name=bench, folder=folder, allowed_errors=(REFUSAL, *allowed_errors)))


def assert_no_figure(run, name, reason):
    assert name not in run.figures, f"{name} = {run.figures.get(name)} printed where {reason}"
    assert any(name in line or "measure" in line for line in run.errors), run.log[-2000:]


# hand calculations

def twopole_loop(frequency, a0=1e4, p1_hz=1.0, ro=10e3, cload=1e-9, rin=math.inf):
    """The first stage's gain times the divider of rout against the load and rin."""
    load = 1 / (2j * math.pi * frequency * cload + 1 / rin)
    return a0 / (1 + 1j * frequency / p1_hz) * load / (ro + load)


def twopole_follower(a0=1e4, p1_hz=1.0, ro=10e3, cload=1e-9):
    w1, w2 = 2 * math.pi * p1_hz, 1 / (ro * cload)
    return signal.lti([a0], [1 / (w1 * w2), 1 / w1 + 1 / w2, 1 + a0])


def last_exit_us(time_us, out, target, band, start_us, end_us):
    outside = (time_us >= start_us) & (time_us <= end_us) & (np.abs(out - target) > band)
    return time_us[outside].max()


def slew_settle_us(slew_na, step=SETTLE["high"] - SETTLE["low"], gm_us=1.0, c_pf=10.0, band=SETTLE_BAND):
    """Slewing until the error reaches the linear range slew/gm, then exponential with tau = C/gm."""
    linear = slew_na * 1e-9 / (gm_us * 1e-6)
    rate_per_us = slew_na * 1e-9 / (c_pf * 1e-12) * 1e-6
    tau_us = c_pf / gm_us
    if linear <= band:
        return (step - band) / rate_per_us
    return (step - linear) / rate_per_us + tau_us * math.log(linear / band)


def follower_ramp_start_us(tau_us, enabled_us=0.0, vdd=3.3, ramp_us=STARTUP["ramp_us"]):
    """First-order follower enabled at ENABLED_US from 0 V on INP = VLCD/3 ramping, until within 1% of VLCD/3."""
    rate = vdd / 3 / ramp_us
    lag = rate * tau_us
    error_at_full = lag + (rate * enabled_us - lag) * math.exp(-(ramp_us - enabled_us) / tau_us)
    return tau_us * math.log(error_at_full / (STARTUP["band_fraction"] * vdd / 3))


# rendering

DECKS = ["dcgain", "iq", "loopgain", "noise", "offset", "openloop", "panel_switch", "psrr", "release", "settle", "startup",
         "startup_slow", "startup_zero", "step"]
USES = {"loopgain": ["vin", "cload", "iload"], "dcgain": ["vin"], "openloop": ["vin"],
        "release": ["vin", "cload", "rail"], "panel_switch": ["vin", "cload", "rail"], "settle": ["cload"], "iq": ["vin"], "offset": ["vin"],
        "psrr": ["vin"], "noise": ["vin"], "startup": ["cload"], "startup_slow": ["cload"], "startup_zero": ["cload"],
        "step": ["vin", "cload"]}


LCDBIAS_DECKS = {"bias_op": "bias_op", "half_switch": "half_switch", "system_n3a2": "system", "system_n4a3": "system"}


def test_every_template_renders_a_deck_with_title_and_origin(tmp_path):
    assert benches.names() == sorted(DECKS + list(LCDBIAS_DECKS))
    assert benches.main(["--out", str(tmp_path)]) == 0
    for name, template in LCDBIAS_DECKS.items():
        lines = (tmp_path / f"{name}.sp").read_text().split("\n")
        assert lines[0].startswith("* lcdbias ")
        assert lines[1] == f"* generated from templates/bench/{template}.sp.j2 by abbuf.benches"
        assert "\nxdut vlcd 0 half v1 v2 lcdbias\n" in "\n".join(lines)
        assert "{vdd}" in "\n".join(lines) and ".temp" not in "\n".join(lines)
        assert "\n".join(lines).count(".control") == 1 and lines[-2:] == [".end", ""]
    for name in DECKS:
        lines = (tmp_path / f"{name}.sp").read_text().split("\n")
        assert lines[0].startswith("* lcdbuf ")
        assert lines[1] == f"* generated from templates/bench/{name}.sp.j2 by abbuf.benches"
        text = "\n".join(lines)
        assert "\nxdut vlcd 0 inp inn out lcdbuf\n" in text
        assert "{vdd}" in text and re.search(r"(?m)^\.param vdd=3\.3\b", text)
        for parameter in USES[name]:
            used = re.search(rf"\{{[^}}]*\b{parameter}\b[^}}]*\}}", text)
            assert used and re.search(rf"(?m)^\.param .*\b{parameter}=", text), (name, parameter)
        assert ".temp" not in text and "_mismatch" not in text and not re.search(r"(?im)^tran\b.*\buic\b", text)
        assert text.count(".control") == 1 and lines[-2:] == [".end", ""]


def test_committed_decks_match_the_templates():
    for name in DECKS:
        assert (benches.BENCHES / f"{name}.sp").read_text() == benches.render(name), f"benches/{name}.sp is stale"


def test_missing_parameter_fails_to_render(monkeypatch):
    monkeypatch.setitem(benches.SETTINGS, "settle", {key: value for key, value in SETTLE.items() if key != "window_us"})
    with pytest.raises(jinja2.UndefinedError, match="window_us"):
        benches.render("settle")


def test_missing_parameter_fails_the_command(tmp_path):
    (tmp_path / "broken.sp.j2").write_text("* broken\n.param vdd={{ vdd }} vin={{ vin_level }}\n.end\n")
    done = subprocess.run([sys.executable, "-m", "abbuf.benches", "--templates", str(tmp_path), "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "vin_level" in done.stderr
    assert not (tmp_path / "out" / "broken.sp").exists()


def test_template_without_title_is_refused(tmp_path):
    (tmp_path / "untitled.sp.j2").write_text(".param vdd={{ vdd }}\n.end\n")
    with pytest.raises(ValueError, match="title"):
        benches.render("untitled", folder=tmp_path)


# loop gain and DC gain

LOOPGAIN = benches.SETTINGS["loopgain"]
SWEEP_TOP_HZ = 100e6
LOOP_LINE = re.compile(r"^crossing (\d+) (down|up) at (\S+) Hz, margin (\S+) deg$")
LEAST_LINE = re.compile(r"^least margin (\S+) deg over (\d+) downward crossings$")


def sweep_point_hz(step):
    return float(LOOPGAIN["f_start"]) * 10 ** (step / LOOPGAIN["points_per_decade"])


# the sweep point nearest 200 kHz
PEAK_STEP = round(LOOPGAIN["points_per_decade"] * math.log10(200e3 / float(LOOPGAIN["f_start"])))


def loop_crossings(loop):
    """Frequencies where the loop gain passes 0 dB, each by root finding between two points of a dense grid."""
    frequency = np.logspace(-2, 8, 200001)
    above = np.abs(loop(frequency)) > 1
    return [brentq(lambda f: abs(loop(f)) - 1, frequency[index], frequency[index + 1]) for index in np.nonzero(above[:-1] != above[1:])[0]]


def margin_deg(loop, frequency):
    """180 deg plus the phase at FREQUENCY, unwrapped from 10 mHz as cph does in the deck."""
    grid = np.logspace(-2, math.log10(frequency), 20001)
    return 180 + math.degrees(np.unwrap(np.angle(loop(grid)))[-1])


def peak_db(loop, low_hz, high_hz):
    found = minimize_scalar(lambda x: -abs(loop(10**x)), bounds=(math.log10(low_hz), math.log10(high_hz)), method="bounded",
                            options={"xatol": 1e-7})
    return 20 * math.log10(-found.fun)


def least_margin(run):
    lines = [match for line in run.log.splitlines() if (match := LEAST_LINE.match(line.strip()))]
    assert len(lines) == 1, run.log[-2000:]
    return float(lines[0][1])


def crossing_lines(run):
    return [(match[2], float(match[3])) for line in run.log.splitlines() if (match := LOOP_LINE.match(line.strip()))]


# The phase of two poles never reaches -180 deg, so the gain margin is read at the top of the sweep.
@pytest.mark.parametrize("cload, farads, rin", [("1n", 1e-9, math.inf), ("100p", 1e-10, math.inf), ("330p", 330e-12, 10e3)])
def test_loopgain_matches_two_pole_amplifier(request, cload, farads, rin):
    run = simulate(request, "loopgain", "twopole", cload=cload, vin=1.1, standin_rin=min(rin, 1e15))
    ugf = brentq(lambda frequency: abs(twopole_loop(frequency, cload=farads, rin=rin)) - 1, 1, 1e8)
    margin = 180 + math.degrees(np.angle(twopole_loop(ugf, cload=farads, rin=rin)))
    assert run["ugf_hz"] == pytest.approx(ugf, rel=0.005)
    assert run["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert run["gain_margin_db"] == pytest.approx(20 * math.log10(abs(twopole_loop(SWEEP_TOP_HZ, cload=farads, rin=rin))), abs=0.05)
    assert any("top of the sweep" in line for line in run.log.splitlines())


# OUT of the follower sits ro/(1 + a0) times the load current below INP*a0/(1 + a0), and the loop gain stays as it is.
@pytest.mark.parametrize("iload, amperes", [("330u", 330e-6), ("-330u", -330e-6)], ids=["sourced", "sunk"])
def test_loopgain_load_current_moves_out_and_keeps_the_loop(request, iload, amperes):
    run = simulate(request, "loopgain", "twopole", cload="1n", vin=1.1, iload=iload)
    shift = amperes * 10e3 / (1 + 1e4)
    assert run["out_dc_v"] == pytest.approx(1.1 * 1e4 / (1 + 1e4) - shift, abs=2e-6)
    ugf = brentq(lambda frequency: abs(twopole_loop(frequency)) - 1, 1, 1e8)
    assert run["ugf_hz"] == pytest.approx(ugf, rel=0.005)
    assert run["pm_deg"] == pytest.approx(180 + math.degrees(np.angle(twopole_loop(ugf))), abs=0.3)


# With ro = 10 MOhm the load current moves OUT by about 1 kOhm times itself, so 19 uA leaves it within the 20 mV of
# the level check and 21 uA takes it past, either way.
@pytest.mark.parametrize("iload, refused", [("19u", False), ("21u", True), ("-21u", True)])
def test_loopgain_refuses_a_reading_away_from_the_level(request, iload, refused):
    run = simulate(request, "loopgain", "twopole", cload="100p", vin=1.65, iload=iload, standin_ro=1e7)
    error = abs(run["out_dc_v"] - 1.65)
    assert (error > LOOPGAIN["level_mv"] / 1000) == refused and abs(error - 0.02) < 0.0015
    if refused:
        assert_no_figure(run, "pm_deg", f"OUT sits {error * 1e3:.1f} mV from INP")
        assert_no_figure(run, "gain_margin_db", f"OUT sits {error * 1e3:.1f} mV from INP")
        assert any("from INP at the operating point" in line for line in run.errors), run.errors
    else:
        assert "pm_deg" in run.figures or any("pm_deg not measured" in line for line in run.errors)
        assert not any("from INP at the operating point" in line for line in run.errors)


def resonant_loop(frequency, f0_hz, q, p1_hz=1.0):
    """The two-pole loop at 10 pF behind the stand-in's second-order low-pass."""
    return twopole_loop(frequency, p1_hz=p1_hz, cload=10e-12) / (1 - (frequency / f0_hz) ** 2 + 1j * frequency / (f0_hz * q))


# Near 200 kHz a Q near 20 lifts the loop gain back to 0 dB. Midway between two points of the sweep such a peak reads
# several dB low, so only the second sweep around the highest point sees it above 0 dB.
@pytest.mark.parametrize("top_db, step, refusal", [(0.5, PEAK_STEP, "rises through 0 dB again"),
                                                   (0.5, PEAK_STEP + 0.5, "between sweep points"),
                                                   (-0.5, PEAK_STEP + 0.5, None)],
                         ids=["above_on_a_point", "above_between_points", "below"])
def test_loopgain_resonant_peak_beyond_the_crossing(request, top_db, step, refusal):
    f0_hz = sweep_point_hz(step)
    q = brentq(lambda q: peak_db(lambda f: resonant_loop(f, f0_hz, q), f0_hz / 2, 2 * f0_hz) - top_db, 5, 80)
    loop = lambda frequency: resonant_loop(frequency, f0_hz, q)
    run = simulate(request, "loopgain", "resonant", cload="10p", standin_f0_hz=f0_hz, standin_q=q)
    ugf = loop_crossings(loop)[0]
    assert 15 < q < 25
    assert run["ugf_hz"] == pytest.approx(ugf, rel=0.005)
    assert run["gain_margin_db"] == pytest.approx(top_db, abs=0.05)
    if refusal:
        assert_no_figure(run, "pm_deg", "the loop gain peaks above 0 dB beyond its first crossing")
        assert any(refusal in line for line in run.errors), run.errors
    else:
        assert run["pm_deg"] == pytest.approx(margin_deg(loop, ugf), abs=0.3)
        assert len(crossing_lines(run)) == 1


# Near 2.1 MHz, midway between two sweep points, a peak of Q in the hundreds is narrower than the first zoom's
# spacing, so only the later zoom rounds read its top.
@pytest.mark.parametrize("top_db", [-3.0, 0.5])
def test_loopgain_zoom_rounds_reach_a_narrow_peak(request, top_db):
    f0_hz = sweep_point_hz(PEAK_STEP + 20.5)
    q = brentq(lambda q: peak_db(lambda f: resonant_loop(f, f0_hz, q), f0_hz / 1.01, 1.01 * f0_hz) - top_db, 50, 5000)
    run = simulate(request, "loopgain", "resonant", cload="10p", standin_f0_hz=f0_hz, standin_q=q)
    rounds = run.log.count("No. of Data Rows : %d" % LOOPGAIN["zoom_points"]) // 2
    assert q > 200 and 1 < rounds <= LOOPGAIN["zoom_rounds"]
    assert run["gain_margin_db"] == pytest.approx(top_db, abs=0.05)
    if top_db < 0:
        assert run["pm_deg"] > 0
    else:
        assert any("between sweep points" in line for line in run.errors), run.errors


def test_loopgain_one_zoom_round_for_a_broad_peak(request):
    f0_hz = sweep_point_hz(PEAK_STEP + 0.5)
    run = simulate(request, "loopgain", "resonant", cload="10p", standin_f0_hz=f0_hz, standin_q=3)
    assert run.log.count("No. of Data Rows : %d" % LOOPGAIN["zoom_points"]) == 2
    assert "pm_deg" in run.figures


# A double pole (Q = 0.5) placed so that the margin lands 2 deg past each end of the range. A negative p1 puts the
# first pole in the right half plane and turns the phase at the crossing positive.
@pytest.mark.parametrize("margin, p1_hz", [(-2, 1.0), (2, 1.0), (182, -1.0)], ids=["below_0", "above_0", "above_180"])
def test_loopgain_margin_outside_0_to_180_is_refused(request, margin, p1_hz):
    def first_margin(f0_hz):
        loop = lambda frequency: resonant_loop(frequency, f0_hz, 0.5, p1_hz)
        return margin_deg(loop, loop_crossings(loop)[0])

    f0_hz = brentq(lambda f0: first_margin(f0) - margin, 3e3, 2e4, xtol=0.1)
    run = simulate(request, "loopgain", "resonant", cload="10p", standin_f0_hz=f0_hz, standin_q=0.5, standin_p1_hz=p1_hz)
    assert least_margin(run) == pytest.approx(margin, abs=0.3)
    if 0 <= margin <= 180:
        assert run["pm_deg"] == pytest.approx(margin, abs=0.3)
        assert run["gain_margin_db"] < 0
    else:
        assert_no_figure(run, "pm_deg", f"the margin is {margin} deg")
        assert any("outside 0 deg to 180 deg" in line for line in run.errors), run.errors


def shelf_loop(frequency, cload=10e-12, low_hz=0.1, mid_hz=100, high_hz=100e3):
    shelf = (1 + 1j * frequency / mid_hz) ** 2 / ((1 + 1j * frequency / low_hz) * (1 + 1j * frequency / high_hz))
    return twopole_loop(frequency, a0=100, p1_hz=100e3, cload=cload) * shelf


# The shelf takes the loop gain down through 0 dB, up again and down a second time, with the lesser margin at the
# last crossing at 10 pF and at the first with its zeros at 300 Hz and 1 nF.
@pytest.mark.parametrize("cload, farads, mid_hz", [("10p", 10e-12, 100), ("1n", 1e-9, 300)], ids=["least_last", "least_first"])
def test_loopgain_refuses_a_loop_that_rises_through_0_db_again(request, cload, farads, mid_hz):
    loop = lambda frequency: shelf_loop(frequency, cload=farads, mid_hz=mid_hz)
    crossings = loop_crossings(loop)
    margins = [margin_deg(loop, crossings[0]), margin_deg(loop, crossings[2])]
    assert len(crossings) == 3 and abs(margins[0] - margins[1]) > 10
    run = simulate(request, "loopgain", "shelf", cload=cload, standin_shelf_mid_hz=mid_hz)
    assert [direction for direction, _ in crossing_lines(run)] == ["down", "up", "down"]
    assert [frequency for _, frequency in crossing_lines(run)] == pytest.approx(crossings, rel=0.005)
    assert run["ugf_hz"] == pytest.approx(crossings[0], rel=0.005)
    assert least_margin(run) == pytest.approx(min(margins), abs=0.3)
    assert run["gain_margin_db"] == pytest.approx(peak_db(loop, crossings[1], crossings[2]), abs=0.05)
    assert_no_figure(run, "pm_deg", "the loop gain rises through 0 dB again")
    assert any("rises through 0 dB again" in line for line in run.errors), run.errors


def test_loopgain_without_crossing_prints_no_margin(request):
    run = simulate(request, "loopgain", "twopole", standin_a0=0.5)
    assert "ugf_hz" not in run.figures
    assert_no_figure(run, "pm_deg", "the loop gain stays below 0 dB")
    assert_no_figure(run, "gain_margin_db", "the loop gain stays below 0 dB")


def test_loopgain_missing_setting_fails_to_render(monkeypatch):
    monkeypatch.setitem(benches.SETTINGS, "loopgain", {key: value for key, value in LOOPGAIN.items() if key != "iload"})
    with pytest.raises(jinja2.UndefinedError, match="iload"):
        benches.render("loopgain")


@pytest.mark.parametrize("a0, rin", [(1e4, math.inf), (3162.3, math.inf), (1e4, 10e3)])
def test_dcgain_is_loop_gain_at_one_microhertz(request, a0, rin):
    run = simulate(request, "dcgain", "twopole", standin_a0=a0, standin_rin=min(rin, 1e15))
    assert run["gain_db"] == pytest.approx(20 * math.log10(abs(twopole_loop(1e-6, a0=a0, rin=rin))), abs=0.02)


# a dominant pole at 20 uHz drops 10 uHz by 0.97 dB and one at 40 uHz by 0.26 dB
@pytest.mark.parametrize("p1_hz, flat", [(40e-6, True), (20e-6, False)])
def test_dcgain_refuses_a_reading_above_the_dominant_pole(request, p1_hz, flat):
    run = simulate(request, "dcgain", "twopole", f"_{p1_hz:g}", standin_p1_hz=p1_hz)
    if flat:
        assert run["gain_db"] == pytest.approx(20 * math.log10(abs(twopole_loop(1e-6, p1_hz=p1_hz))), abs=0.02)
    else:
        assert_no_figure(run, "gain_db", "the loop gain is not flat at the reading")


# settling

@pytest.mark.parametrize("rise_na, fall_na", [(22, 44), (44, 22)], ids=["slow_rise_first", "slow_fall_second"])
def test_settle_takes_the_worse_edge(request, rise_na, fall_na):
    run = simulate(request, "settle", "slew", standin_rise_na=rise_na, standin_fall_na=fall_na)
    assert run["t_rise_us"] == pytest.approx(slew_settle_us(rise_na), rel=0.005, abs=1.5)
    assert run["t_fall_us"] == pytest.approx(slew_settle_us(fall_na), rel=0.005, abs=1.5)
    assert run["t_settle_us"] == pytest.approx(slew_settle_us(min(rise_na, fall_na)), rel=0.005, abs=1.5)


def test_settle_takes_the_last_exit_of_a_ringing_step(request):
    run = simulate(request, "settle", "twopole", standin_ro=20e3)
    time_us = np.arange(0, 8110, 0.05)
    edges = [0, SETTLE["rise_at_us"], SETTLE["rise_at_us"] + 1, 4100, 4101, 8110]
    inp = np.interp(time_us, edges, [1.1, 1.1, 2.2, 2.2, 1.1, 1.1])
    follower = twopole_follower(ro=20e3)
    _, moved, _ = signal.lsim(follower, inp - 1.1, time_us * 1e-6)
    out = 1.1 * 1e4 / (1 + 1e4) + moved
    final_high, final_low = np.interp([4100, 8100], time_us, out)
    rise = last_exit_us(time_us, out, final_high, SETTLE_BAND, 100, 4100) - 100
    first_entry = time_us[(time_us > 100) & (np.abs(out - final_high) <= SETTLE_BAND)][0] - 100
    assert rise > 1.5 * first_entry
    assert run["t_rise_us"] == pytest.approx(rise, rel=0.005, abs=1.5)
    assert run["t_fall_us"] == pytest.approx(last_exit_us(time_us, out, final_low, SETTLE_BAND, 4100, 8100) - 4100, rel=0.005, abs=1.5)


def test_settle_just_inside_and_past_the_quiet_window(request):
    inside = brentq(lambda slew: slew_settle_us(slew) - (SETTLE_QUIET_US - 50), 1, 100)
    past = brentq(lambda slew: slew_settle_us(slew) - (SETTLE_QUIET_US + 50), 1, 100)
    run = simulate(request, "settle", "slew", "_inside", standin_rise_na=inside)
    assert run["t_settle_us"] == pytest.approx(SETTLE_QUIET_US - 50, rel=0.005)
    assert_no_figure(simulate(request, "settle", "slew", "_past", standin_rise_na=past), "t_settle_us", "OUT settles too late to prove it")


@pytest.mark.parametrize("offset_mv, settles", [(LEVEL_LIMIT_MV - 1, True), (LEVEL_LIMIT_MV + 1, False), (-LEVEL_LIMIT_MV - 1, False)])
def test_settle_final_level_limit(request, offset_mv, settles):
    run = simulate(request, "settle", "slew", standin_vos_mv=offset_mv)
    if settles:
        assert run["t_settle_us"] == pytest.approx(slew_settle_us(22), rel=0.005, abs=1.5)
    else:
        assert_no_figure(run, "t_settle_us", "OUT ends too far from INP")


def test_settle_never_settles_with_output_ripple(request):
    assert_no_figure(simulate(request, "settle", "slew", standin_ripple_mv=50), "t_settle_us", "OUT keeps a 50 mV ripple")


def test_settle_output_already_at_the_level_is_refused(request):
    assert_no_figure(simulate(request, "settle", "early"), "t_settle_us", "OUT never left the band")


# operating point, supply rejection, noise

@pytest.mark.parametrize("iq_ua", [1.5, 0.35])
def test_iq_is_current_drawn_from_vlcd(request, iq_ua):
    assert simulate(request, "iq", "slew", standin_iq_ua=iq_ua)["iq_ua"] == pytest.approx(iq_ua, rel=1e-4)


@pytest.mark.parametrize("offset_mv", [3.7, -5.2])
def test_offset_is_out_minus_inp(request, offset_mv):
    assert simulate(request, "offset", "slew", standin_vos_mv=offset_mv, vin=2.2)["vos_mv"] == pytest.approx(offset_mv, abs=1e-3)


@pytest.mark.parametrize("coupling", [2, 8])
def test_psrr_at_1_kilohertz(request, coupling):
    highpass = 1 / math.sqrt(2)
    expected = -20 * math.log10(coupling * highpass / (1 + 999))
    assert simulate(request, "psrr", "psrr", standin_coupling=coupling)["psrr_db"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("ohms", [1e6, 4e6])
def test_noise_is_resistor_thermal_noise_over_the_band(request, ohms):
    expected = math.sqrt(4 * BOLTZMANN * KELVIN * ohms * (10e3 - 0.1)) * 1e6
    assert simulate(request, "noise", "noise", standin_noise_ohm=ohms)["vn_uvrms"] == pytest.approx(expected, rel=0.002)


# start-up

def coupled_enable_us(couple_pf=10.0, ref_pf=10.0, ref_ohm=10e6, vdd=3.3, ramp_us=STARTUP["ramp_us"]):
    settled = ref_ohm * couple_pf * 1e-12 * vdd / (ramp_us * 1e-6)
    tau_us = ref_ohm * (ref_pf + couple_pf) * 1e-12 * 1e6
    return -tau_us * math.log(1 - 0.5 / settled)


def test_startup_with_start_current(request):
    assert simulate(request, "startup", "startup")["t_start_us"] == pytest.approx(follower_ramp_start_us(100), rel=0.005, abs=2)


def test_startup_through_ramp_coupling(request):
    expected = follower_ramp_start_us(100, enabled_us=coupled_enable_us())
    assert simulate(request, "startup", "startup", standin_start_na=0, standin_couple_pf=10)["t_start_us"] == pytest.approx(expected, rel=0.005, abs=2)


def test_startup_takes_the_last_exit_of_a_ringing_output(request):
    run = simulate(request, "startup", "twopole", standin_ro=20e3)
    time_us = np.arange(0, 4110, 0.05)
    inp = np.interp(time_us, [0, 100, 4110], [0, 1.1, 1.1])
    _, out, _ = signal.lsim(twopole_follower(ro=20e3), inp, time_us * 1e-6)
    expected = last_exit_us(time_us, out, inp, 0.011, 100, 4100) - 100
    assert expected > 50
    assert run["t_start_us"] == pytest.approx(expected, rel=0.005, abs=1.5)


def test_startup_just_inside_and_past_the_quiet_window(request):
    inside = brentq(lambda tau: follower_ramp_start_us(tau) - (STARTUP_QUIET_US - 50), 100, 2000)
    past = brentq(lambda tau: follower_ramp_start_us(tau) - (STARTUP_QUIET_US + 50), 100, 2000)
    run = simulate(request, "startup", "startup", "_inside", standin_tau_us=inside)
    assert run["t_start_us"] == pytest.approx(STARTUP_QUIET_US - 50, rel=0.005)
    late = simulate(request, "startup", "startup", "_past", standin_tau_us=past)
    assert late["t_start_us"] == pytest.approx(STARTUP_QUIET_US + 50, rel=0.005)
    assert any("lower bound" in line for line in late.log.splitlines())


def test_startup_slow_ramp_tracks_with_start_current(request):
    assert simulate(request, "startup_slow", "startup")["t_start_us"] == pytest.approx(0, abs=STARTUP["ramp_step_us"])


def test_startup_slow_ramp_catches_coupling_only_start(request):
    run = simulate(request, "startup_slow", "startup", standin_start_na=0, standin_couple_pf=10)
    assert run["t_start_us"] == pytest.approx(STARTUP["window_us"], abs=SLOW["ramp_step_us"])
    assert run["out_err_pct"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("offset_mv", [5.5, -12.1])
def test_startup_slow_error_two_milliseconds_after_full(request, offset_mv):
    run = simulate(request, "startup_slow", "slew", standin_vos_mv=offset_mv)
    assert run["out_err_pct"] == pytest.approx(100 * abs(offset_mv) / 1.1e3, abs=0.002)
    if abs(offset_mv) < 11:
        assert run["t_start_us"] == pytest.approx(0, abs=STARTUP["ramp_step_us"])
    else:
        assert run["t_start_us"] == pytest.approx(STARTUP["window_us"], abs=SLOW["ramp_step_us"])


def test_startup_from_zero_state_with_start_current(request):
    expected = 100 * math.log(2) + 100 * math.log(100)
    assert simulate(request, "startup_zero", "startup")["t_start_us"] == pytest.approx(expected, rel=0.005, abs=2)


def test_startup_from_zero_state_catches_coupling_only_start(request):
    run = simulate(request, "startup_zero", "startup", standin_start_na=0, standin_couple_pf=10)
    assert run["t_start_us"] == pytest.approx(STARTUP["window_us"], abs=STARTUP["max_step_us"])


# a part that never starts must print a lower bound past the row's bound, never one inside it
def test_quiet_window_lies_past_the_startup_bound():
    limits = tomllib.loads((ROOT / "signoff/lcdbuf.limits.toml").read_text())
    bound_us = next(row["max"] for row in limits["spec"] if row["name"] == "startup")
    assert STARTUP_QUIET_US > bound_us


# small-step overshoot at light load

STEP_V = STEP["step_mv"] * 1e-3
STEP_FALL_AT_US = STEP["rise_at_us"] + STEP["window_us"]
STEP_END_US = STEP_FALL_AT_US + STEP["window_us"]


def step_follower_out(ro, a0=1e4, p1_hz=1.0, vin=1.65, cload=10e-12):
    """OUT of the two-pole follower for the bench's pulse, with the time axis in us and the pulse on INP."""
    time_us = np.arange(0, STEP_END_US + 10, 0.05)
    rise_at, edge = STEP["rise_at_us"], STEP["edge_us"]
    edges = [0, rise_at, rise_at + edge, STEP_FALL_AT_US, STEP_FALL_AT_US + edge, STEP_END_US + 10]
    inp = np.interp(time_us, edges, [0, 0, STEP_V, STEP_V, 0, 0])
    _, moved, _ = signal.lsim(twopole_follower(a0, p1_hz, ro, cload), inp, time_us * 1e-6)
    return time_us, vin * a0 / (1 + a0) + moved, vin + inp


def step_overshoot_pct(ro, **follower):
    """Rise and fall overshoot of the two-pole follower, each against its window's final level."""
    time_us, out, _ = step_follower_out(ro, **follower)
    rising = (time_us >= STEP["rise_at_us"]) & (time_us <= STEP_FALL_AT_US)
    falling = (time_us >= STEP_FALL_AT_US) & (time_us <= STEP_END_US)
    final_high, final_low = np.interp([STEP_FALL_AT_US, STEP_END_US], time_us, out)
    return 100 * (out[rising].max() - final_high) / STEP_V, 100 * (final_low - out[falling].min()) / STEP_V


def first_order_motion_pct(tau_us):
    """Share of the step that a first-order follower still moves over the last quarter of its window."""
    quiet_us = (1 - STEP["quiet_fraction"]) * STEP["window_us"]
    return 100 * (math.exp(-quiet_us / tau_us) - math.exp(-STEP["window_us"] / tau_us))


@pytest.mark.parametrize("ro, vin", [(850e3, 1.65), (2.5e6, 1.1), (2.5e6, 2.2)])
def test_step_overshoot_matches_two_pole_follower(request, ro, vin):
    rise, fall = step_overshoot_pct(ro, vin=vin)
    assert 4 < rise < 6 or 24 < rise < 27
    run = simulate(request, "step", "twopole", standin_ro=ro, vin=vin)
    assert run["overshoot_rise_pct"] == pytest.approx(rise, abs=0.5)
    assert run["overshoot_fall_pct"] == pytest.approx(fall, abs=0.5)
    assert run["overshoot_pct"] == pytest.approx(max(rise, fall), abs=0.5)


def test_step_overdamped_follower_has_no_overshoot(request):
    rise, fall = step_overshoot_pct(100e3)
    assert max(rise, fall) < 0.01
    assert simulate(request, "step", "twopole", standin_ro=100e3)["overshoot_pct"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("source_ohm, sink_ohm", [(2.5e6, 850e3), (850e3, 2.5e6)], ids=["rise_worse", "fall_worse"])
def test_step_takes_the_worse_edge(request, source_ohm, sink_ohm):
    rise, _ = step_overshoot_pct(source_ohm)
    _, fall = step_overshoot_pct(sink_ohm)
    run = simulate(request, "step", "split_output", standin_source_ohm=source_ohm, standin_sink_ohm=sink_ohm)
    assert run["overshoot_rise_pct"] == pytest.approx(rise, abs=0.5)
    assert run["overshoot_fall_pct"] == pytest.approx(fall, abs=0.5)
    assert abs(run["overshoot_rise_pct"] - run["overshoot_fall_pct"]) > 15
    assert run["overshoot_pct"] == pytest.approx(max(rise, fall), abs=0.5)


# Both rings are near 10 kHz. With a0 = 1e6 and p2 at 100 Hz (damping 0.005) OUT is still far from INP at the end of
# the rise window. With a0 = 1.22e5 and p2 at 820 Hz (damping 0.04) it has decayed to within the 2 mV level limit
# there, so only the motion over the last quarter catches it.
@pytest.mark.parametrize("a0, p2_hz, check", [(1e6, 100, "from INP"), (1.22e5, 820, "still moves")], ids=["past_the_level", "inside_the_level"])
def test_step_still_ringing_prints_no_figure(request, a0, p2_hz, check):
    ro = 1 / (2 * math.pi * p2_hz * 10e-12)
    time_us, out, inp = step_follower_out(ro, a0=a0)
    at_end = np.isclose(time_us, STEP_FALL_AT_US)
    tail = (time_us >= STEP_FALL_AT_US - STEP["quiet_fraction"] * STEP["window_us"]) & (time_us <= STEP_FALL_AT_US)
    ends_inside = abs(out[at_end] - inp[at_end])[0] < STEP["level_mv"] * 1e-3
    assert ends_inside == (check == "still moves")
    assert np.ptp(out[tail]) > 5 * STEP["motion_fraction"] * STEP_V
    run = simulate(request, "step", "twopole", standin_a0=a0, standin_ro=ro)
    assert_no_figure(run, "overshoot_pct", "OUT still rings at the end of the windows")
    assert "overshoot_rise_pct" not in run.figures and "overshoot_fall_pct" not in run.figures
    assert any(check in line for line in run.errors)


def test_step_missing_setting_fails_to_render(monkeypatch):
    monkeypatch.setitem(benches.SETTINGS, "step", {key: value for key, value in STEP.items() if key != "step_mv"})
    with pytest.raises(jinja2.UndefinedError, match="step_mv"):
        benches.render("step")


@pytest.mark.parametrize("motion_pct, quiet", [(0.9, True), (1.1, False)])
def test_step_motion_limit_over_the_last_quarter(request, motion_pct, quiet):
    tau_us = brentq(lambda tau: first_order_motion_pct(tau) - motion_pct, 50, 500)
    run = simulate(request, "step", "slew", f"_{motion_pct:g}", standin_c_pf=tau_us)
    if quiet:
        assert run["overshoot_pct"] == pytest.approx(0, abs=0.1)
    else:
        assert_no_figure(run, "overshoot_pct", "OUT still moves over the last quarter of a window")
        assert any("still moves" in line for line in run.errors)


@pytest.mark.parametrize("offset_mv, ends_at_input", [(STEP["level_mv"] - 0.1, True), (STEP["level_mv"] + 0.1, False),
                                                      (-STEP["level_mv"] - 0.1, False)])
def test_step_final_level_limit(request, offset_mv, ends_at_input):
    run = simulate(request, "step", "slew", standin_vos_mv=offset_mv)
    if ends_at_input:
        assert run["overshoot_pct"] == pytest.approx(0, abs=0.1)
    else:
        assert_no_figure(run, "overshoot_pct", "OUT ends too far from INP")
        assert any("from INP" in line for line in run.errors)


# transient guards

@pytest.mark.parametrize("bench, standin, figure, stop", [
    ("settle", "slew", "t_settle_us", "2e-3"), ("startup", "startup", "t_start_us", "2e-3"),
    ("startup_slow", "startup", "t_start_us", "50e-3"), ("startup_zero", "startup", "t_start_us", "2e-3"),
    ("step", "twopole", "overshoot_pct", "1e-3")])
def test_transient_stopped_early_prints_no_figure(request, bench, standin, figure, stop):
    run = simulate(request, bench, standin, before_tran=[f"stop when time > {stop}"], allowed_errors=PAST_THE_STOP)
    assert_no_figure(run, figure, "the transient stopped early")
    assert any("transient stopped" in line for line in run.errors)
    assert any(re.search(INTERRUPTED, line) for line in run.log.splitlines())


@pytest.mark.parametrize("ref_n_v, ref_p_v, held", [(0.32, 3.3, True), (0.34, 3.3, False), (0, 2.98, True), (0, 2.96, False)])
def test_startup_zero_requires_the_held_state(request, ref_n_v, ref_p_v, held):
    run = simulate(request, "startup_zero", "driven_reference", standin_ref_n_v=ref_n_v, standin_ref_p_v=ref_p_v)
    if held:
        assert run["t_start_us"] == pytest.approx(0, abs=1)
    else:
        assert_no_figure(run, "t_start_us", "the reference was not in its zero-current state")
        assert any("zero-current state" in line for line in run.errors)
