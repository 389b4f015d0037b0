import math
import shutil
import subprocess
from pathlib import Path

import pytest

from abbuf import benches, lcd, ngspice, panel

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "standin_lcdbias.spice.j2"
VLCD = 3.3
FRAME_S = 1 / panel.FRAME_HZ


def standin(folder, v1_error="0 0", v2_error="0 0", third_ua=5.0, half_ua=5.0):
    path = Path(folder) / "standin_lcdbias.spice"
    path.write_text(ngspice.render(STANDIN, v1_error=v1_error, v2_error=v2_error, third_ua=third_ua, half_ua=half_ua))
    return path


def run_bench(name, tmp_path, cell, expect=(), **settings):
    deck = benches.render(name, cell_include=str(cell), **settings)
    return ngspice.run(deck, name=name, folder=tmp_path / "run", expect=expect)


def step_after(start_s, volts):
    """A PWL list that is 0 V before start_s and volts after it."""
    return f"0 0 {start_s * 1e6:.3f}u 0 {start_s * 1e6 + 0.01:.3f}u {volts}"


# rms of the ideal drive, by hand
def test_ideal_pixel_rms_matches_the_hand_formula():
    for duty, bias in ((4, 3), (3, 2)):
        slots = panel.schedule(duty, bias, [tuple(k == 0 for k in range(duty))])
        volts = {level: VLCD * panel.level_fraction(level, bias) for level in panel.LEVELS}
        on = math.sqrt(sum((volts[s.drive["com0"]] - volts[s.drive["seg"]]) ** 2 for s in slots) / len(slots))
        off = math.sqrt(sum((volts[s.drive["com1"]] - volts[s.drive["seg"]]) ** 2 for s in slots) / len(slots))
        assert on == pytest.approx(VLCD * lcd.selected_rms(duty, bias), rel=1e-12)
        assert off == pytest.approx(VLCD * lcd.nonselected_rms(duty, bias), rel=1e-12)


def test_the_system_bench_reads_the_rms_of_an_ideal_waveform(tmp_path):
    # With 1 ohm lines and ideal levels the edges take well under a microsecond, so the pixels' rms must be the hand
    # values: sqrt((a^2 + N - 1)/N) VLCD/a = 1.9053 V and sqrt(((a - 2)^2 + N - 1)/N) VLCD/a = 1.1000 V at N = 4, a = 3.
    run = run_bench("system_n4a3", tmp_path, standin(tmp_path), line_res="1", expect=("von_rms", "voff_rms"))
    assert run["von_rms"] == pytest.approx(1.1 * math.sqrt(3), rel=2e-3)
    assert run["voff_rms"] == pytest.approx(1.1, rel=2e-3)
    assert run["ratio"] == pytest.approx(math.sqrt(3), rel=2e-3)
    assert run["ratio_err_pct"] < 0.2


@pytest.fixture(scope="module")
def ideal_n3a2(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_n3a2")
    return run_bench("system_n3a2", folder, standin(folder), expect=("ratio", "ratio_err_pct"))


def test_a_ratio_just_past_two_percent_fails_the_row(tmp_path, ideal_n3a2):
    measured = ideal_n3a2["ratio"]
    past = run_bench("system_n3a2", tmp_path, standin(tmp_path), ratio_theory=measured / 1.021,
                     expect=("ratio_err_pct",))
    assert past["ratio_err_pct"] == pytest.approx(2.1, abs=0.01)
    within = run_bench("system_n3a2", tmp_path, standin(tmp_path), ratio_theory=measured / 1.019,
                       expect=("ratio_err_pct",))
    assert within["ratio_err_pct"] == pytest.approx(1.9, abs=0.01)


def test_a_level_error_lands_in_its_own_level_frame_and_kind(tmp_path):
    # 12 mV on V2 from the lit frame on: only V2's lit figures see it, and the worse level follows V2
    lit_from = 2 * FRAME_S
    run = run_bench("system_n4a3", tmp_path, standin(tmp_path, v2_error=step_after(lit_from, 0.012)),
                    expect=("lit_level_released_mv",))
    assert run["lit_v2_connected_mv"] == pytest.approx(12, abs=0.05)
    assert run["lit_v2_released_mv"] == pytest.approx(12, abs=0.05)
    assert run["lit_level_connected_mv"] == pytest.approx(12, abs=0.05)
    assert run["lit_level_released_mv"] == pytest.approx(12, abs=0.05)
    assert run["v2_connected_mv"] < 0.1 and run["level_connected_mv"] < 0.1
    assert run["lit_v1_connected_mv"] < 0.1


def test_the_worse_level_is_picked_in_either_order(tmp_path):
    first = run_bench("system_n3a2", tmp_path, standin(tmp_path, v1_error="0 0.0115", v2_error="0 0.0105"),
                      expect=("level_connected_mv", "level_released_mv"))
    assert first["level_connected_mv"] == pytest.approx(11.5, abs=0.05)
    assert first["level_released_mv"] == pytest.approx(11.5, abs=0.05)
    second = run_bench("system_n3a2", tmp_path, standin(tmp_path, v1_error="0 0.0105", v2_error="0 -0.0115"),
                       expect=("level_connected_mv", "level_released_mv"))
    assert second["level_connected_mv"] == pytest.approx(11.5, abs=0.05)
    assert second["level_released_mv"] == pytest.approx(11.5, abs=0.05)


def test_connected_and_released_windows_are_told_apart(tmp_path):
    # An error only in the windows where V2 drives no line, in the measured frame, shows in level_released alone.
    slots = panel.schedule(4, 3, [tuple(k == 0 for k in range(4))] * 2)
    _, released = panel.windows(slots, "v2", {1})
    assert released
    points = ["0 0"]
    for start, stop in released:
        points.append(f"{start * 1e6:.3f}u 0 {start * 1e6 + 0.01:.3f}u 0.02 {stop * 1e6 - 0.01:.3f}u 0.02 {stop * 1e6:.3f}u 0")
    run = run_bench("system_n4a3", tmp_path, standin(tmp_path, v2_error=" ".join(points)),
                    expect=("v2_released_mv", "v2_connected_mv"))
    assert run["v2_released_mv"] == pytest.approx(20, abs=0.05)
    assert run["v2_connected_mv"] < 0.1


def test_a_missing_line_voids_the_run(tmp_path):
    deck = benches.render("system_n3a2", cell_include=str(standin(tmp_path)))
    cut = "\n".join(line for line in deck.splitlines() if not line.startswith(("rline_com1", "cpixel_com1"))) + "\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(cut, name="system_n3a2", folder=tmp_path / "run", expect=("ratio_err_pct",))


def test_a_transient_that_stops_short_gives_no_ratio(tmp_path):
    deck = benches.render("system_n3a2", cell_include=str(standin(tmp_path)))
    lines = deck.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    words = lines[index].split()
    words[2] = "20000u"
    lines[index] = " ".join(words)
    with pytest.raises(ngspice.SimulationError, match="ratio_err_pct not measured, the transient stopped at 20000 us"):
        ngspice.run("\n".join(lines) + "\n", name="system_n3a2", folder=tmp_path / "run")


# the a-and-N fault, planted in a copy
def test_the_swapped_fault_renders_a_wrong_ratio_and_fails_the_row(tmp_path, ideal_n3a2):
    copy = tmp_path / "copy"
    for part in ("abbuf", "templates", "signoff"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "ratio_swapped.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    subprocess.run(["python3", "-m", "abbuf.benches", "--out", str(copy / "benches")], cwd=copy, check=True,
                   capture_output=True)
    deck = (copy / "benches" / "system_n3a2.sp").read_text()
    assert "let ratio_theory = 2.236068" in deck
    assert "let ratio_theory = 1.732051" in (copy / "benches" / "system_n4a3.sp").read_text()

    # the copy's own deck on an ideal cell: its ratio near sqrt(3) is about 22.5% off 2.236, far past the row's 2%
    assert deck.count(".include ../cells/lcdbias.spice") == 1
    deck = deck.replace(".include ../cells/lcdbias.spice", f".include {standin(tmp_path)}")
    run = ngspice.run(deck, name="system_n3a2", folder=tmp_path / "run", expect=("ratio", "ratio_err_pct"))
    assert run["ratio"] == pytest.approx(ideal_n3a2["ratio"], rel=1e-6)
    assert run["ratio_err_pct"] == pytest.approx(100 * (1 - ideal_n3a2["ratio"] / math.sqrt(5)), rel=1e-4)
    assert 20 < run["ratio_err_pct"] < 25


def test_the_unpatched_package_renders_the_true_ratio():
    assert "let ratio_theory = 1.732051" in benches.render("system_n3a2")


# supply current and levels
def test_bias_op_picks_the_larger_current_and_the_largest_error_in_either_order(tmp_path):
    one = run_bench("bias_op", tmp_path, standin(tmp_path, v1_error="0 0.005", v2_error="0 -0.008", third_ua=4.0,
                                                 half_ua=4.5), expect=("i_ua", "level_err_mv"))
    assert one["i_ua"] == pytest.approx(4.5, rel=1e-6)
    assert one["level_err_mv"] == pytest.approx(-8, abs=1e-3)
    other = run_bench("bias_op", tmp_path, standin(tmp_path, v1_error="0 -0.008", v2_error="0 0.005", third_ua=4.5,
                                                   half_ua=4.0), expect=("i_ua", "level_err_mv"))
    assert other["i_ua"] == pytest.approx(4.5, rel=1e-6)
    assert other["level_err_mv"] == pytest.approx(-8, abs=1e-3)
    past = run_bench("bias_op", tmp_path, standin(tmp_path, v1_error="0 0.0111"), expect=("level_err_mv",))
    assert past["level_err_mv"] == pytest.approx(11.1, abs=1e-3)


def test_half_switch_times_the_worst_level_and_edge(tmp_path):
    # An ideal level settles at once, so the figure is the RC of the 1 nF load on a stand-in that has no output
    # resistance: nothing. A lagging V2 from a slow error ramp sets the figure instead.
    settings = benches.SETTINGS["half_switch"]
    rise_at, window = settings["rise_at_us"] * 1e-6, settings["window_us"] * 1e-6
    # With cshunt the stand-in's 10 ns step of V1 at the second edge stopped the transient with a timestep too small
    # at v1, so these runs leave it out; the cell needs it only for its schematic.
    options = settings["options"].replace(" cshunt=1e-15", "")
    lag = f"0 0 {rise_at * 1e6:.3f}u 0 {rise_at * 1e6 + 0.01:.3f}u -0.1 {rise_at * 1e6 + 300:.3f}u 0"
    run = run_bench("half_switch", tmp_path, standin(tmp_path, v2_error=lag), expect=("t_half_us",), options=options)
    # the error leaves the 5.5 mV band where -0.1 V (1 - t/300 us) = -5.5 mV, at t = 283.5 us
    assert run["t_half_us"] == pytest.approx(283.5, abs=1)
    assert run["t_v1_rise_us"] < 1
    late = f"0 0 {(rise_at + window) * 1e6:.3f}u 0 {(rise_at + window) * 1e6 + 0.01:.3f}u -0.1 {(rise_at + window) * 1e6 + 300:.3f}u 0"
    other = run_bench("half_switch", tmp_path, standin(tmp_path, v1_error=late), expect=("t_half_us",),
                      options=options)
    assert other["t_half_us"] == pytest.approx(283.5, abs=1)
    assert other["t_v2_fall_us"] < 1


# Without cshunt this run stopped on the schematic with a timestep too small at a ladder tap, and it was a listed miss
# until the benches gave every node 1 fF to ground.
def test_system_bench_runs_on_the_schematic_at_tt(tmp_path):
    deck = benches.corner_deck("system_n4a3", "tt", {}, ROOT / "cells" / "lcdbias.spice")
    run = ngspice.run(deck, name="system_n4a3", folder=tmp_path / "run", expect=("ratio_err_pct",))
    assert run["ratio_err_pct"] < 2
