"""The envelope study's choice of near-worst points and its check of a row's CI grid."""

import pytest

from studies.lcdbuf import envelope


def result(value, figure="pm_deg", **params):
    return {"bench": "loopgain", "corner": "tt", "params": params or {"vin": 1.1}, "figures": {figure: value},
            "errors": []}


@pytest.mark.parametrize("order", [1, -1])
def test_least_phase_margin_and_points_within_five_degrees(order):
    results = [result(62.0, vin=1.1), result(55.0, vin=1.65), result(59.9, vin=2.2), result(60.1, vin=2.2)][::order]
    worst, near = envelope.near_worst(results, "pm_deg", "min", ("absolute", 5.0))
    assert worst == 55.0
    assert sorted(r["figures"]["pm_deg"] for r in near) == [55.0, 59.9]


@pytest.mark.parametrize("order", [1, -1])
def test_longest_time_and_points_within_a_fifth(order):
    results = [result(100.0, "t_release_us"), result(81.0, "t_release_us"), result(79.0, "t_release_us")][::order]
    worst, near = envelope.near_worst(results, "t_release_us", "max", ("fraction", 0.2))
    assert worst == 100.0
    assert sorted(r["figures"]["t_release_us"] for r in near) == [81.0, 100.0]


def test_point_without_its_figure_is_returned_as_the_worst():
    missing = {"bench": "loopgain", "corner": "fs_m40", "params": {"vin": 2.2}, "figures": {"ugf_hz": 1e4},
               "errors": ["Error: pm_deg not measured, the loop gain rises through 0 dB again"]}
    worst, near = envelope.near_worst([result(70.0), missing], "pm_deg", "min", ("absolute", 5.0))
    assert worst is None and near == [missing]


@pytest.mark.parametrize("sense, tolerance", [("least", ("absolute", 5.0)), ("min", ("degrees", 5.0)),
                                              ("min", ("absolute", -1.0))])
def test_garbled_row_description_fails(sense, tolerance):
    with pytest.raises(envelope.EnvelopeError):
        envelope.near_worst([result(60.0)], "pm_deg", sense, tolerance)


def test_no_results_fail():
    with pytest.raises(envelope.EnvelopeError, match="no results"):
        envelope.near_worst([], "pm_deg", "min", ("absolute", 5.0))


def test_grid_that_misses_a_near_worst_point_is_reported():
    near = [result(50.0, vin=2.2, cload="2p", iload="-330u"), result(52.0, vin=1.1, cload="1n", iload="0u")]
    grid = {"vin": ["1.1", "2.2"], "cload": ["2p", "1n"], "iload": ["0u"]}
    missed = envelope.uncovered(near, grid, ("vin", "cload", "iload"))
    assert [r["params"]["iload"] for r in missed] == ["-330u"]
    grid["iload"].append("-330u")
    assert envelope.uncovered(near, grid, ("vin", "cload", "iload")) == []


def test_grid_without_a_parameter_list_fails():
    with pytest.raises(envelope.EnvelopeError, match="no list for iload"):
        envelope.uncovered([result(50.0, vin=1.1, iload="0u")], {"vin": ["1.1"]}, ("vin", "iload"))


def test_grid_of_a_missing_row_fails(tmp_path):
    config = tmp_path / "lcdbuf.toml"
    config.write_text('[[spec]]\nname = "pm"\nfigure = "loopgain.pm_deg"\nmin = 50\nat = {vin = [1.1, 2.2]}\n')
    assert envelope.grid_of("pm", config) == {"vin": ["1.1", "2.2"]}
    with pytest.raises(envelope.EnvelopeError, match="0 rows named pm_load"):
        envelope.grid_of("pm_load", config)


def test_deck_carries_the_corner_and_the_point():
    text = envelope.deck("loopgain", "fs_m40", {"vin": 2.2, "cload": "2p", "iload": "-330u"}, cell="cell.spice")
    assert "mos_fs" in text and ".temp -40" in text and ".include cell.spice" in text
    assert text.rstrip().endswith(".param vin=2.2\n.param cload=2p\n.param iload=-330u\n.end")


def test_read_back_takes_figures_and_errors_from_the_log(tmp_path, monkeypatch):
    monkeypatch.setattr(envelope, "RUNS", tmp_path)
    params = {"vin": 1.1, "cload": "2p", "rail": 0}
    folder = tmp_path / "envelope" / "release" / envelope.tag("tt", params)
    folder.mkdir(parents=True)
    envelope.spice.log_path(folder).write_text("ripple_mv = 2.4e+00\nError: t_release_us not measured, OUT still moves\n")
    result = envelope.read_back("release", "tt", params)
    assert result["figures"] == {"ripple_mv": 2.4}
    assert result["errors"] == ["Error: t_release_us not measured, OUT still moves"]


def test_read_back_of_a_run_never_made_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(envelope, "RUNS", tmp_path)
    with pytest.raises(envelope.EnvelopeError, match="missing"):
        envelope.read_back("release", "tt", {"vin": 1.1})


def test_gain_margin_points_held_by_either_of_its_two_rows(tmp_path):
    config = tmp_path / "lcdbuf.toml"
    rows = ('[[spec]]\nname = "gain_margin"\nfigure = "loopgain.gain_margin_db"\nmax = -10\n'
            'at = {{vin = 2.2, cload = "100p", iload = "-330u"}}\n\n'
            '[[spec]]\nname = "gain_margin_1n"\nfigure = "loopgain.gain_margin_db"\nmax = -10\n'
            'at = {{vin = 2.2, cload = "1n", iload = "{late}"}}\n')
    results = [result(-14.3, "gain_margin_db", vin=2.2, cload="100p", iload="-330u"),
               result(-14.5, "gain_margin_db", vin=2.2, cload="1n", iload="0u")]
    config.write_text(rows.format(late="0u"))
    assert "  grid: holds every one" in envelope.summary(results, config)
    config.write_text(rows.format(late="2u"))
    lines = envelope.summary(results, config)
    assert "  grid: misses 1" in lines and any("not in grid" in line and "cload=1n" in line for line in lines)
