"""The loopgain bench's Tian reading against a second method, the loop broken at INN by 1 GH and driven through 1 MF.

INN is a MOS gate, so breaking the loop there loads OUT with nothing that Tian's probe would count, and both methods
must give the same phase margin, crossing and gain margin on the schematic at three points: the pm row's worst
(ss_m40, 2.2 V, 1 nF), the same load at tt, and the gain_margin row's worst (sf_m40, 1.65 V, 100 pF, 100 uA sunk).
"""

from pathlib import Path

import pytest

from abbuf import benches, ngspice

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "lcdbuf.spice"
RUNS = ROOT / "build" / "runs" / "loop_break"

POINTS = [("ss_m40", {"vin": 2.2, "cload": "1n"}), ("tt", {"vin": 2.2, "cload": "1n"}),
          ("sf_m40", {"vin": 1.65, "cload": "100p", "iload": "-100u"})]


def loop_figures(corner, params, method):
    deck = benches.corner_deck("loopgain", corner, params, CELL, probe_method=method)
    folder = RUNS / "_".join([corner, method, *(str(value) for value in params.values())])
    return ngspice.run(deck, name="loopgain", folder=folder, expect=("pm_deg", "ugf_hz", "gain_margin_db")).figures


@pytest.mark.parametrize("corner, params", POINTS, ids=[corner for corner, _ in POINTS])
def test_tian_agrees_with_the_broken_loop(corner, params):
    tian = loop_figures(corner, params, "tian")
    broken = loop_figures(corner, params, "inductor")
    assert tian["pm_deg"] == pytest.approx(broken["pm_deg"], abs=0.1)
    assert tian["ugf_hz"] == pytest.approx(broken["ugf_hz"], rel=0.002)
    assert tian["gain_margin_db"] == pytest.approx(broken["gain_margin_db"], abs=0.1)


def test_unknown_probe_method_is_refused():
    with pytest.raises(ValueError, match="probe_method"):
        benches.render("loopgain", probe_method="inductance")
