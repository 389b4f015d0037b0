from pathlib import Path

import pytest

from abbuf import worst
from abbuf.worst import Point

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_m40", "ff_85")
HEADER = "row,where,value,unit,netlist\n"


def points(*pairs):
    return [Point(value, where) for value, where in pairs]


# worst and best, unequal values in both orders

@pytest.mark.parametrize("pairs", [
    ((1.0, "tt vin=1.1"), (2.0, "ss_m40 vin=2.2")),
    ((2.0, "ss_m40 vin=2.2"), (1.0, "tt vin=1.1")),
])
def test_max_row_worst_is_greatest(pairs):
    found = worst.pick(points(*pairs), high=3.5)
    assert found.worst == Point(2.0, "ss_m40 vin=2.2")
    assert found.best == Point(1.0, "tt vin=1.1")
    assert found.met


@pytest.mark.parametrize("pairs", [
    ((1.0, "ff_85 vin=1.1"), (2.0, "tt vin=1.1")),
    ((2.0, "tt vin=1.1"), (1.0, "ff_85 vin=1.1")),
])
def test_min_row_worst_is_least(pairs):
    found = worst.pick(points(*pairs), low=0.5)
    assert found.worst == Point(1.0, "ff_85 vin=1.1")
    assert found.best == Point(2.0, "tt vin=1.1")


@pytest.mark.parametrize("pairs, expected", [
    (((-10.0, "tt vin=1.1"), (5.0, "tt vin=2.2")), -10.0),
    (((5.0, "tt vin=2.2"), (-10.0, "tt vin=1.1")), -10.0),
    (((10.0, "tt vin=1.1"), (-5.0, "tt vin=2.2")), 10.0),
    (((-5.0, "tt vin=2.2"), (10.0, "tt vin=1.1")), 10.0),
])
def test_two_sided_row_worst_on_either_side(pairs, expected):
    found = worst.pick(points(*pairs), low=-11, high=11)
    assert found.worst.value == expected
    assert found.best.value == -expected / 2
    assert found.margin == pytest.approx(1.0)


# two-sided margin is to the nearer bound, not the larger magnitude
def test_two_sided_row_with_offset_window():
    found = worst.pick(points((9.0, "a"), (1.0, "b")), low=0, high=20)
    assert found.worst == Point(1.0, "b")


# just past and just inside each bound

@pytest.mark.parametrize("value, better, low, high, met", [
    (2.0001, 1.0, None, 2.0, False),
    (2.0, 1.0, None, 2.0, True),
    (1.9999, 1.0, None, 2.0, True),
    (49.999, 80.0, 50, None, False),
    (50.001, 80.0, 50, None, True),
    (11.001, 0.0, -11, 11, False),
    (10.999, 0.0, -11, 11, True),
    (-11.001, 0.0, -11, 11, False),
    (-10.999, 0.0, -11, 11, True),
])
def test_bound_edges(value, better, low, high, met):
    found = worst.pick(points((better, "tt"), (value, "ss_m40")), low, high)
    assert found.worst.value == value
    assert found.met is met


# refused inputs

def test_empty_values_fail():
    with pytest.raises(worst.WorstError, match="no values"):
        worst.pick([], high=2.0)


@pytest.mark.parametrize("text", ["abc", "", "nan", "inf", None])
def test_non_numeric_value_fails(text):
    with pytest.raises(worst.WorstError, match="number"):
        worst.pick(points((1.0, "tt"), (text, "ss_m40")), high=2.0)


def test_row_with_no_bound_fails():
    with pytest.raises(worst.WorstError, match="no bound"):
        worst.pick(points((1.0, "tt")))


# typical

@pytest.mark.parametrize("pairs", [
    ((1.3, "tt vin=2.2"), (1.1, "tt vin=1.1"), (3.0, "ss_m40 vin=1.1")),
    ((3.0, "ss_m40 vin=1.1"), (1.1, "tt vin=1.1"), (1.3, "tt vin=2.2")),
])
def test_typical_spans_tt_points_only(pairs):
    assert worst.typical(points(*pairs), corners=CORNERS) == (1.1, 1.3)


def test_typical_of_statistic_row_is_mean_of_each_pair():
    pairs = points((-4.0, "tt vin=1.1, 3sigma of 40 samples"), (3.0, "tt vin=1.1, 3sigma of 40 samples"),
                   (-2.0, "tt vin=2.2, 3sigma of 40 samples"), (5.0, "tt vin=2.2, 3sigma of 40 samples"))
    assert worst.typical(pairs, "3sigma", CORNERS) == (-0.5, 1.5)


def test_typical_without_tt_point_is_none():
    assert worst.typical(points((1.0, "ss_m40 vin=1.1")), corners=CORNERS) is None


def test_typical_of_figure_with_no_corner_is_the_figure():
    assert worst.typical(points((12169.85, "the bounding box of lcdbuf")), corners=CORNERS) == (12169.85, 12169.85)


# values file

def test_values_file_reads(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + 'iq,tt vin=1.1,1.18,uA,layout\n'
                    'offset,"tt vin=1.1, 3sigma of 40 samples",-4.4,mV,layout\n'
                    'offset,"tt vin=1.1, 3sigma of 40 samples",3.9,mV,layout\n')
    values = worst.read_values(path)
    assert values.points["iq"] == [Point(1.18, "tt vin=1.1")]
    assert [point.value for point in values.points["offset"]] == [-4.4, 3.9]
    assert values.netlists["offset"] == {"layout"}


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (HEADER, "no values"),
    ("row,where,value\niq,tt,1.0\n", "header"),
    (HEADER + "iq,tt vin=1.1,1.18,uA\n", "4 columns"),
    (HEADER + "iq,tt vin=1.1,1.18 uA,uA,layout\n", "not a number"),
    (HEADER + "iq,,1.18,uA,layout\n", "empty"),
])
def test_garbled_values_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(worst.WorstError, match=message):
        worst.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(worst.WorstError, match="not found"):
        worst.read_values(tmp_path / "values.csv")


# configuration

def test_project_configuration_has_every_row():
    config = worst.read_config(ROOT / "signoff/lcdbuf.toml", ROOT)
    assert {"iq_typ", "offset", "pm", "pm_light", "startup_slow", "startup_zero"} <= set(config.rows)
    assert config.rows["offset"].low == -11 and config.rows["offset"].high == 11
    assert config.rows["offset"].statistic == "3sigma"
    assert config.rows["pm_light"].low == 45
    assert "tt" in config.corners and config.supplies == {3.3}


def test_main_fails_on_garbled_values(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "iq,tt,abc,uA,layout\n")
    assert worst.main([str(path), "--config", str(ROOT / "signoff/lcdbuf.toml")]) == 2
    assert "not a number" in capsys.readouterr().err
