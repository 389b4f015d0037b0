"""The committed bench settings against the cell before the stability repair, whose bad responses are known.

Each case runs one bench at its committed settings on tests/fixtures/lcdbuf_9faf225.spice and must give the refusal
and the figure that the same bench gave at settings four times finer, where the cell's fault shows. A later
coarsening that loses the fault fails here. The finer figures come from `python3 -m studies.lcdbuf.cost converge
tests/fixtures/lcdbuf_9faf225.spice BENCH CORNER POINT`, run on 2026-12-20 with the templates and settings of the
commit that added this file (results in build/runs/circuit/results_cost_converge_*.txt).
"""

import re
from pathlib import Path

import pytest

from abbuf import benches, ngspice

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "tests" / "fixtures" / "lcdbuf_9faf225.spice"
RUNS = ROOT / "build" / "runs" / "unrepaired"
REFUSAL = r"^\s*Error: \w+ not measured, "


def simulate(bench, corner, settings=None, **params):
    deck = benches.corner_deck(bench, corner, params, CELL, **(settings or {}))
    folder = RUNS / "_".join([bench, corner, *(f"{name}{value}" for name, value in params.items())])
    run = ngspice.run(deck, name=bench, folder=folder, allowed_errors=(REFUSAL,))
    return run, [line.strip() for line in run.log.splitlines() if re.match(r"\s*Error: ", line)]


# The loop gain rises through 0 dB again and peaks at +35.18 dB near 1.587 MHz, with 50 uA sourced into 100 pF. At
# four times the sweep density and zoom points the bench reads 35.182 dB and gives the same two refusals.
def test_loopgain_peak_of_the_unrepaired_cell():
    run, errors = simulate("loopgain", "ss_m40", vin=2.2, cload="100p", iload="50u")
    assert "pm_deg" not in run.figures
    assert any("rises through 0 dB again" in line for line in errors), errors
    assert any("outside 0 deg to 180 deg" in line for line in errors), errors
    assert run["gain_margin_db"] == pytest.approx(35.182, abs=0.5)


# Released at 10 pF the cell oscillates from rail to rail, about 2.47 V peak to peak at fs_m40 over the last 200 us
# of a 300 us window, and each simulated microsecond of that ring costs about a second at the bench's tolerances, so
# the 3 ms window would run for over an hour. The case therefore shortens the window to 60 us and the tail to 20 us
# and keeps every other setting as committed: the largest step, the tail pacer and its lead. At four times finer
# settings the same window reads 1986.10 mV and gives the same refusal.
def test_release_ring_of_the_unrepaired_cell():
    run, errors = simulate("release", "fs_m40", {"window_us": 60, "tail_us": 20}, vin=1.1, cload="10p", rail=0)
    assert "t_release_us" not in run.figures
    assert any("still moves by" in line for line in errors), errors
    assert run["ripple_mv"] == pytest.approx(1986.10, rel=0.01)
