"""The cost study's readings: step statistics, ngspice's run statistics, the finer settings and a signoff folder's run times."""

import os

import pytest

from abbuf import benches
from studies.lcdbuf import cost

RUSAGE = """Total elapsed time (seconds) = 2.294
Netlist loading time = 0.3453
Subckt and Param expansion time = 0.378904
Netlist parsing time = 0.235219
Total analysis time (seconds) = 1.56417
Accepted timepoints = 120
Rejected timepoints = 3
"""


# time axes in microseconds, scaled to seconds
@pytest.mark.parametrize("times_us, smallest_us, at_us", [([0, 3, 4, 6, 10], 1, 4), ([0, 1, 4, 6, 10], 1, 1),
                                                          ([0, 4, 6, 7, 10], 1, 7)])
def test_smallest_step_is_the_least_wherever_it_lies(times_us, smallest_us, at_us):
    found = cost.steps([t * 1e-6 for t in times_us])
    assert found["smallest_s"] == pytest.approx(smallest_us * 1e-6)
    assert found["smallest_at_s"] == pytest.approx(at_us * 1e-6)
    assert found["points"] == len(times_us)


def test_repeated_point_is_no_step():
    found = cost.steps([t * 1e-6 for t in [0, 2, 2, 3.5, 4]])
    assert found["repeated"] == 1
    assert found["smallest_s"] == pytest.approx(0.5e-6) and found["smallest_at_s"] == pytest.approx(4e-6)


def test_points_per_tenth_by_hand():
    # 0 to 10 us: one point in each of the first nine tenths, and three in the last, the end included
    times_us = [0, 0.5, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5, 8.5, 9.2, 9.6, 10]
    assert cost.steps([t * 1e-6 for t in times_us])["tenths"] == [1, 1, 1, 1, 1, 1, 1, 1, 1, 3]


@pytest.mark.parametrize("times_us, words", [([0], "fewer than two"), ([0, 0], "does not rise"), ([0, 3, 1], "falls back"),
                                             ([0, 2, 1.999, 3], "falls back")])
def test_garbled_time_axis_fails(times_us, words):
    with pytest.raises(cost.CostError, match=words):
        cost.steps([t * 1e-6 for t in times_us])


def test_statistics_read_from_the_log():
    found = cost.statistics("noise\n" + RUSAGE)
    assert found["Total elapsed time"] == 2.294 and found["Accepted timepoints"] == 120
    assert found["Rejected timepoints"] == 3


def test_statistics_missing_section_fails():
    with pytest.raises(cost.CostError, match="Total analysis time"):
        cost.statistics(RUSAGE.replace("Total analysis time (seconds) = 1.56417\n", ""))


def test_finer_settings_are_four_times_finer():
    release = cost.finer("release")
    assert release["max_step_us"] == benches.RELEASE["max_step_us"] / 4
    assert release["tail_pace_hz"] == benches.RELEASE["tail_pace_hz"] * 4
    loopgain = cost.finer("loopgain")
    assert loopgain["points_per_decade"] == 4 * benches.SETTINGS["loopgain"]["points_per_decade"]
    assert loopgain["zoom_points"] - 1 == 4 * (benches.SETTINGS["loopgain"]["zoom_points"] - 1)
    assert cost.finer("iq") == {}
    assert cost.finer("step", {"max_step_us": 2.0, "cload": "10p"}) == {"max_step_us": 0.5}


def test_run_times_sum_each_bench(tmp_path):
    for bench, point, seconds in (("iq", "tt_vin_1.1", 3), ("iq", "tt_vin_2.2", 5), ("step", "tt", 40)):
        folder = tmp_path / bench / point
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* deck\n")
        (folder / "run.log").write_text("log\n")
        os.utime(folder / "run.sp", (1000, 1000))
        os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))
    sums = cost.run_times(tmp_path)
    assert sums["iq"] == (2, 8.0, 5.0)
    assert sums["step"] == (1, 40.0, 40.0)


def test_run_times_of_a_deck_without_log_fail(tmp_path):
    (tmp_path / "iq" / "tt").mkdir(parents=True)
    (tmp_path / "iq" / "tt" / "run.sp").write_text("* deck\n")
    with pytest.raises(cost.CostError, match="no log"):
        cost.run_times(tmp_path)
    with pytest.raises(cost.CostError, match="no runs"):
        cost.run_times(tmp_path / "iq" / "tt")


@pytest.mark.parametrize("text", ["vin", "vin=1.1,cload"])
def test_garbled_point_fails(text):
    with pytest.raises(cost.CostError, match="name=value"):
        cost.parse_point(text)


def test_profile_block_only_on_request():
    plain = benches.render("step")
    profiled = benches.render("step", profile=True)
    assert "rusage" not in plain and "profile_time" not in plain
    assert profiled.count(".control") == 2 and "wrdata profile_time v(out)" in profiled
    assert "wrdata" not in benches.render("iq", profile=True)
    assert profiled.endswith(".endc\n.end\n")


CONFIG = """include = "limits.toml"
[[spec]]
name = "pm_load"
figure = "loopgain.pm_deg"
min = 45
unit = "deg"
[[spec]]
name = "pm_load_zero"
figure = "loopgain.pm_deg"
min = 45
unit = "deg"
"""
LIMITS = """[[corner]]
name = "tt"
vdd = 3.3
[[spec]]
name = "settle"
figure = "settle.t_settle_us"
max = 1000
unit = "us"
"""


def values_file(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,layout\n" for row, where, value in rows))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_compare_takes_each_rows_worst_and_follows_a_split_row(tmp_path, order):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lcdbuf.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    before = values_file(tmp_path / "before.csv", [("settle", "tt a", 500), ("settle", "tt b", 540)][::order]
                         + [("pm_load", "tt 0u", 52.0), ("pm_load", "tt 2u", 60.0)][::order])
    after = values_file(tmp_path / "after.csv", [("settle", "tt a", 505), ("settle", "tt b", 545.4)][::order]
                        + [("pm_load", "tt 2u", 60.0), ("pm_load_zero", "tt", 52.0)][::order])
    found = {name: (was, now, change) for name, _, was, now, change in cost.compare(before, after, tmp_path / "signoff" / "lcdbuf.toml")}
    assert found["settle"][0].value == 540 and found["settle"][1].value == 545.4
    assert found["settle"][2] == pytest.approx(0.01)
    assert found["pm_load"][0].value == 52.0 and found["pm_load"][1].value == 52.0
    assert found["pm_load_zero"][0].where == "tt 0u" and found["pm_load_zero"][1].where == "tt"


def test_compare_of_a_row_without_values_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lcdbuf.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    before = values_file(tmp_path / "before.csv", [("settle", "tt", 500), ("pm_load", "tt 0u", 52.0)])
    after = values_file(tmp_path / "after.csv", [("settle", "tt", 505), ("pm_load", "tt 2u", 60.0)])
    with pytest.raises(cost.CostError, match="pm_load_zero has no values in the second"):
        cost.compare(before, after, tmp_path / "signoff" / "lcdbuf.toml")


def test_profile_of_a_deck_without_end_fails(tmp_path):
    (tmp_path / "open.sp.j2").write_text("* open deck\n.control\nop\n.endc\n")
    (tmp_path / "profile.j2").write_text((benches.TEMPLATES / "profile.j2").read_text())
    with pytest.raises(ValueError, match="must end with .end"):
        benches.render("open", folder=tmp_path, profile=True)
