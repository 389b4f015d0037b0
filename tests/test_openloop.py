"""The openloop bench, run on stand-ins whose open-loop DC gain and dominant pole are known by hand."""

import math
import re

import jinja2
import pytest

from abbuf import benches, ngspice

import test_benches as bench_tests

ROOT = benches.ROOT
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "runs" / "openloop" / "tests"

OPENLOOP = benches.OPENLOOP
VDD = benches.COMMON["vdd"]


# running the deck on a stand-in

Run = bench_tests.Run


def deck_folder(request):
    return RUNS / re.sub(r"[^\w.-]", "_", request.node.name)


def run_deck(request, text):
    """Run the deck in a folder of its own; the bench's own refusals pass the runner, any other error fails the run."""
    return Run(ngspice.run(text, name="openloop", folder=deck_folder(request), allowed_errors=(bench_tests.REFUSAL,)))


def simulate(request, standin, **params):
    """Render the deck with the stand-in as its cell, append .param lines (the last one wins) and run it."""
    lines = benches.render("openloop", cell_include=str(CASES / f"standin_{standin}.spice")).rstrip("\n").split("\n")
    assert lines[-1] == ".end"
    lines[-1:] = [f".param {name}={value}" for name, value in params.items()] + [".end"]
    return run_deck(request, "\n".join(lines) + "\n")


def assert_refused(run, reason):
    assert "gain_vv" not in run.figures, f"gain_vv = {run.figures['gain_vv']} printed where {reason}"
    assert any(line.startswith("Error: gain_vv not measured") for line in run.errors), run.log[-2000:]


def follower(gain, vin=1.65, **params):
    """Parameters of standin_openloop with the same gain on both sides."""
    return {"standin_gain_above": gain, "standin_gain_below": gain, "vin": vin} | params


# rendering

def test_deck_has_title_origin_and_parameters():
    text = benches.render("openloop")
    lines = text.split("\n")
    assert lines[0].startswith("* lcdbuf ")
    assert lines[1] == "* generated from templates/bench/openloop.sp.j2 by abbuf.benches"
    assert "\nxdut vlcd 0 inp inn out lcdbuf\n" in text
    assert re.search(r"(?m)^\.param vdd=3\.3 vin=1\.65$", text) and "{vdd}" in text and "{vin}" in text
    assert ".temp" not in text and text.count(".control") == 1 and lines[-2:] == [".end", ""]


def test_committed_deck_matches_the_template():
    assert (benches.BENCHES / "openloop.sp").read_text() == benches.render("openloop"), "benches/openloop.sp is stale"


@pytest.mark.parametrize("setting", sorted(OPENLOOP))
def test_missing_setting_fails_to_render(monkeypatch, setting):
    monkeypatch.setitem(benches.SETTINGS, "openloop", {key: value for key, value in OPENLOOP.items() if key != setting})
    with pytest.raises(jinja2.UndefinedError, match=setting):
        benches.render("openloop")


def test_garbled_setting_fails_to_render(monkeypatch):
    monkeypatch.setitem(benches.SETTINGS, "openloop", OPENLOOP | {"off_axis": "ten"})
    with pytest.raises(TypeError):
        benches.render("openloop")


# gain and sign

@pytest.mark.parametrize("vin", [1.1, 1.65, 2.2])
def test_positive_gain(request, vin):
    run = simulate(request, "openloop", **follower(1e5, vin))
    assert run["gain_vv"] == pytest.approx(1e5, rel=1e-3)


# a local loop gain of 3 around a stage gain of 1e5 gives 1e5/(1 - 3)
def test_local_loop_turns_the_sign(request):
    run = simulate(request, "openloop_local", standin_gain=1e5, standin_local=3)
    assert run["gain_vv"] == pytest.approx(-5e4, rel=1e-3)


@pytest.mark.parametrize("gain", [3100, 3230, -3230])
def test_gain_next_to_the_row_limit(request, gain):
    assert simulate(request, "openloop", **follower(gain))["gain_vv"] == pytest.approx(gain, rel=1e-3)


# The gain is the small-signal loop gain at the operating point, so it holds far beyond what a DC sweep resolves.
@pytest.mark.parametrize("gain", [1e9, -1e9])
def test_very_high_gain_of_either_sign(request, gain):
    assert simulate(request, "openloop", **follower(gain, 2.2))["gain_vv"] == pytest.approx(gain, rel=1e-3)


# a reading above the dominant pole

def pole_magnitude_db(frequency_hz, pole_hz):
    return -10 * math.log10(1 + (frequency_hz / pole_hz) ** 2)


# The two-pole stand-in's first pole, placed so that the loop gain falls by just under and just over 0.5 dB from 1 nHz
# to 10 nHz (with the phase check set aside), or so that its phase at 1 nHz lies just inside and just past 1 deg.
@pytest.mark.parametrize("pole_hz, refusal, off_axis", [(29e-9, None, 1.0), (28e-9, "falls by", 1.0),
                                                        (58e-9, None, None), (56e-9, "off the real axis", None)])
def test_reading_near_the_dominant_pole(request, monkeypatch, pole_hz, refusal, off_axis):
    if off_axis is not None:
        monkeypatch.setitem(benches.SETTINGS, "openloop", OPENLOOP | {"off_axis": off_axis})
    drop_db = pole_magnitude_db(1e-9, pole_hz) - pole_magnitude_db(10e-9, pole_hz)
    tangent = 1e-9 / pole_hz
    run = simulate(request, "twopole", standin_a0=1e4, standin_p1_hz=pole_hz)
    if refusal is None:
        assert drop_db <= OPENLOOP["flat_db"] and (off_axis is not None or tangent <= OPENLOOP["off_axis"])
        assert run["gain_vv"] == pytest.approx(1e4 / (1 + tangent ** 2), rel=2e-3)
    else:
        assert drop_db > OPENLOOP["flat_db"] or tangent > OPENLOOP["off_axis"]
        assert_refused(run, refusal)
        assert any(refusal in line for line in run.errors), run.errors


# runs that cannot finish

# Without an operating point ngspice stops in the AC analysis, with an error and no figure.
def test_no_operating_point_is_refused(request):
    lines = benches.render("openloop", cell_include=str(CASES / "standin_openloop.spice")).rstrip("\n").split("\n")
    lines[-1:] = [f".param {name}={value}" for name, value in follower(1e5, standin_stop_above_nv=-1).items()] + [".end"]
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        run_deck(request, "\n".join(lines) + "\n")
    log = (deck_folder(request) / "openloop.log").read_text()
    assert "gain_vv" not in ngspice.read_figures(log)
    assert "operating point could not be simulated" in log, log[-2000:]


def test_missing_cell_prints_no_gain(request):
    text = benches.render("openloop", cell_include=str(CASES / "standin_missing.spice"))
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        run_deck(request, text)
    log = (deck_folder(request) / "openloop.log").read_text()
    assert "gain_vv" not in ngspice.read_figures(log)
    assert "Could not find include file" in log and "standin_missing.spice" in log, log[-2000:]
