import json
import os
import shutil
from pathlib import Path

import pytest

from abbuf import schematic, views, worst

CASES = Path(__file__).resolve().parent / "cases" / "views"

LIMITS = """
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 3.3
temp = -40

[[corner]]
name = "ff_85"
process = "ff"
vdd = 3.3
temp = 85

[[spec]]
name = "iq"
figure = "iq.iq_ua"
max = 3.5
unit = "uA"
about = "quiescent supply current"
at = {vin = [1.1, 1.65, 2.2]}

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -11
max = 11
unit = "mV"
about = "input offset"
samples = 40
statistic = "3sigma"
corners = ["tt"]
reason = "mismatch is sampled at the typical corner"
at = {vin = [1.1, 2.2]}

[[spec]]
name = "pm"
figure = "loopgain.pm_deg"
min = 50
unit = "deg"
about = "phase margin"
at = {vin = [1.1, 2.2], cload = ["100p", "1n"]}

[[spec]]
name = "area"
figure = "lcdbuf.area_um2"
max = 15000
unit = "um2"
about = "bounding box"

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 100
unit = "uVrms"
about = "output noise"
stretch = true
at = {vin = 1.1}
"""

OWN = """
include = "signoff/case.limits.toml"

[[bench]]
name = "iq"
deck = "benches/iq.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "loopgain"
deck = "benches/loopgain.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[spec]]
name = "pm_light"
figure = "loopgain.pm_deg"
min = 45
unit = "deg"
about = "phase margin at 10 pF"
at = {vin = [1.1, 2.2], cload = "10p"}
"""

VALUES = """row,where,value,unit,netlist
iq,tt vin=1.1,1.2,uA,layout
iq,tt vin=2.2,1.4,uA,layout
iq,ss_m40 vin=2.2,3.1,uA,layout
iq,ff_85 vin=1.1,2.7,uA,layout
offset,"tt vin=1.1, 3sigma of 40 samples",-4.0,mV,layout
offset,"tt vin=1.1, 3sigma of 40 samples",3.0,mV,layout
offset,"tt vin=2.2, 3sigma of 40 samples",-2.0,mV,layout
offset,"tt vin=2.2, 3sigma of 40 samples",5.0,mV,layout
pm,tt cload=1n vin=1.1,62.0,deg,layout
pm,ss_m40 cload=1n vin=2.2,49.9,deg,layout
pm_light,tt cload=10p vin=1.1,70.0,deg,layout
pm_light,ff_85 cload=10p vin=2.2,55.0,deg,layout
noise,tt vin=1.1,46.4,uVrms,layout
noise,ff_85 vin=1.1,100.2,uVrms,layout
"""

REPORT = {
    "version": "1.6c",
    "name": "case",
    "verdict": "OPEN",
    "figures": {"spec.iq": 3.1, "spec.pm": 49.9, "spec.offset": 5.0},
    "checks": {"spec": {"status": "open", "items": [
        {"name": "iq", "status": "pass", "text": ""},
        {"name": "pm", "status": "fail", "text": "", "pending": "the Miller capacitor is being resized"},
    ]}},
}


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/case.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff/case.toml").write_text(OWN)
    (tmp_path / "values.csv").write_text(VALUES)
    write_report(tmp_path, REPORT)
    for name in ("case.schematic.values.csv", "case.schematic.run.json"):
        shutil.copy(CASES / name, tmp_path)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def write_report(root, report):
    path = root / "report.json"
    path.write_text(json.dumps(report))
    os.utime(path, (0, 0))
    return path


def make(root):
    return views.datasheet(root / "values.csv", root / "report.json", root / "signoff/case.toml", root,
                           root / "case.schematic.values.csv")


def row_of(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def corner_columns(text):
    section = text.split("## Figures by corner", 1)[1]
    header = next(line for line in section.splitlines() if line.startswith("| Corner |"))
    return [cell.strip() for cell in header.strip("|").split("|")]


# hand-calculated worst figures

def test_worst_of_max_row(project):
    cells = row_of(make(project), "iq")
    assert cells[2:9] == ["≤ 3.5", "uA", "1.2 to 1.4", "2.9", "3.1", "ss_m40 vin=2.2", "pass"]


# Extracted, margins of 7, 8, 9 and 6 mV give +5 mV at 2.2 V as the worst, and the tt means are -0.5 and 1.5 mV.
# On the schematic, margins of 8 and 9 mV give -3 mV.
def test_worst_of_two_sided_statistic_row(project):
    cells = row_of(make(project), "offset")
    assert cells[2:8] == ["≥ -11, ≤ 11", "mV", "-0.5 to 1.5", "-3", "5", "tt vin=2.2, 3sigma of 40 samples"]


def test_value_just_past_bound_is_marked(project):
    cells = row_of(make(project), "pm")
    assert cells[5:9] == ["51.2", "49.9 (miss)", "ss_m40 cload=1n vin=2.2", "open"]


def test_schematic_miss_is_marked_and_project_row_comes_from_own_file(project):
    cells = row_of(make(project), "pm_light")
    assert cells[5:9] == ["44.8 (miss)", "55", "ff_85 cload=10p vin=2.2", "not judged"]


def test_stretch_row_is_marked(project):
    cells = row_of(make(project), "noise")
    assert cells[4:9] == ["46.4", "98", "100.2 (miss)", "ff_85 vin=1.1", "stretch, gates nothing"]


def test_area_is_written_without_exponent(project):
    (project / "values.csv").write_text(VALUES + "area,the bounding box of lcdbuf,14330.5916,um2,layout\n")
    cells = row_of(make(project), "area")
    assert cells[4:8] == ["14331", "layout only", "14331", "the bounding box of lcdbuf"]


def test_missing_row_shows_no_number(project):
    cells = row_of(make(project), "area")
    assert cells[4:8] == ["not measured", "layout only", "not measured", ""]
    assert not any(character.isdigit() for cell in cells[4:8] for character in cell)


# figures by corner

# iq's worst is the second value at tt and the first at ss_m40, pm's the first at tt and the second at ss_m40
CORNER_LINES = [
    "iq,tt vin=1.1,1.2,uA,layout",
    "iq,tt vin=2.2,1.4,uA,layout",
    "iq,ss_m40 vin=2.2,3.1,uA,layout",
    "iq,ss_m40 vin=1.1,2.9,uA,layout",
    "iq,ff_85 vin=1.1,2.7,uA,layout",
    "pm,tt cload=1n vin=1.1,58.0,deg,layout",
    "pm,tt cload=100p vin=1.1,62.0,deg,layout",
    "pm,ss_m40 cload=100p vin=2.2,55.0,deg,layout",
    "pm,ss_m40 cload=1n vin=2.2,49.9,deg,layout",
    "pm,ff_85 cload=1n vin=2.2,60.0,deg,layout",
    "pm_light,tt cload=10p vin=1.1,70.0,deg,layout",
    "pm_light,ss_m40 cload=10p vin=1.1,66.0,deg,layout",
    "pm_light,ff_85 cload=10p vin=2.2,55.0,deg,layout",
    "noise,tt vin=1.1,46.4,uVrms,layout",
    "noise,ss_m40 vin=1.1,30.0,uVrms,layout",
    "noise,ff_85 vin=1.1,100.2,uVrms,layout",
]


def test_corner_columns_are_rows_at_every_corner(project):
    text = make(project)
    assert corner_columns(text) == ["Corner", "iq (uA)", "pm (deg)", "noise (uVrms)", "pm_light (deg)"]
    assert "so offset and area have no column" in text
    section = text.split("## Figures by corner", 1)[1]
    corners = [line.split("|")[1].strip() for line in section.splitlines() if line.startswith("| ")]
    assert corners == ["Corner", "tt", "ss_m40", "ff_85"]


@pytest.mark.parametrize("lines", [CORNER_LINES, CORNER_LINES[::-1]])
def test_worst_at_each_corner_in_both_orders(project, lines):
    (project / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    text = make(project)
    assert row_of(text, "tt") == ["tt", "1.4", "58", "46.4", "70"]
    assert row_of(text, "ss_m40") == ["ss_m40", "3.1", "49.9", "30", "66"]
    assert row_of(text, "ff_85") == ["ff_85", "2.7", "60", "100.2", "55"]


def test_row_missing_at_a_corner_is_not_measured(project):
    text = make(project)
    assert row_of(text, "ss_m40") == ["ss_m40", "3.1", "49.9", "not measured", "not measured"]
    assert row_of(text, "ff_85") == ["ff_85", "2.7", "not measured", "100.2", "55"]


def test_row_missing_everywhere_is_not_measured_at_each_corner(project):
    (project / "values.csv").write_text("\n".join(line for line in VALUES.splitlines()
                                                  if not line.startswith("noise,")) + "\n")
    text = make(project)
    assert [row_of(text, corner)[3] for corner in ("tt", "ss_m40", "ff_85")] == ["not measured"] * 3


@pytest.mark.parametrize("text", [VALUES, "row,where,value,unit,netlist\n" + "\n".join(CORNER_LINES) + "\n"])
def test_corner_worst_matches_overall_worst(project, text):
    (project / "values.csv").write_text(text)
    sheet = make(project)
    columns = corner_columns(sheet)
    for column, name in enumerate(columns[1:], start=1):
        name = name.split(" (")[0]
        overall = row_of(sheet, name)
        corner = worst.corner_of(overall[7])
        assert row_of(sheet, corner)[column] == overall[6].removesuffix(" (miss)"), name


def test_point_at_unknown_corner_fails(project):
    (project / "values.csv").write_text(VALUES + "iq,nokit_m40 vin=1.1,1.0,uA,layout\n")
    with pytest.raises(views.ViewError, match="no corner"):
        make(project)


# the run and its claims

def test_first_line_names_generator_and_inputs(project):
    first = make(project).splitlines()[0]
    assert "generated by abbuf.views" in first
    assert "values.csv" in first and "report.json" in first and "case.schematic.values.csv" in first


def test_run_is_named(project):
    text = make(project)
    assert "case.toml (signoff 1.6c), dated 1970-01-01 00:00 UTC, on the extracted netlist" in text
    assert "left out" not in text
    assert "OPEN (not signed off" in text
    assert ("The schematic column comes from `make schematic` of 1970-01-01 00:00 UTC on the working tree of "
            "0123456 (committed 1970-01-01).") in text


def test_tested_range_is_the_benches_range(project):
    text = make(project)
    assert "| INP | input | level to copy, tested from 1.1 V to 2.2 V |" in text
    assert "between 1.1 V and 2.2 V" in text
    assert "| VLCD | supply | LCD supply, 3.3 V |" in text
    assert "| OUT | output | buffered level, tested into 10 pF to 1 nF |" in text


def test_partial_run_says_what_it_left_out(project):
    write_report(project, REPORT | {"verdict": "PARTIAL", "not_run": ["drc", "faults"]})
    text = make(project)
    assert "PARTIAL (not signed off" in text
    assert "The run left out drc, faults." in text


def test_mixed_netlists_are_named_per_row(project):
    (project / "values.csv").write_text(VALUES.replace("pm_light,tt cload=10p vin=1.1,70.0,deg,layout",
                                                       "pm_light,tt cload=10p vin=1.1,70.0,deg,schematic"))
    text = make(project)
    assert "the extracted netlist for iq, offset, pm" in text
    assert "the extracted and schematic netlist for pm_light" in text


# refused inputs

def test_report_without_verdict_fails(project):
    write_report(project, {key: value for key, value in REPORT.items() if key != "verdict"})
    with pytest.raises(views.ViewError, match="no verdict"):
        make(project)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]"])
def test_garbled_report_fails(project, text):
    (project / "report.json").write_text(text)
    with pytest.raises(views.ViewError):
        make(project)


def test_missing_report_fails(project):
    (project / "report.json").unlink()
    with pytest.raises(views.ViewError, match="not found"):
        make(project)


def test_report_from_another_run_fails(project):
    write_report(project, REPORT | {"figures": {"spec.iq": 2.7}})
    with pytest.raises(views.ViewError, match="not from one run"):
        make(project)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("row,where,value,unit,netlist\n", "no values"),
    ("row,where,value,unit,netlist\niq,tt vin=1.1,1.2 uA,uA,layout\n", "not a number"),
    ("row,where,value,unit,netlist\niq,tt vin=1.1\n", "columns"),
])
def test_empty_or_garbled_values_fail(project, text, message):
    (project / "values.csv").write_text(text)
    with pytest.raises(worst.WorstError, match=message):
        make(project)


def test_missing_values_fail(project):
    (project / "values.csv").unlink()
    with pytest.raises(worst.WorstError, match="not found"):
        make(project)


# the schematic pass

def test_missing_schematic_values_fail(project, capsys):
    (project / "case.schematic.values.csv").unlink()
    with pytest.raises(worst.WorstError, match="case.schematic.values.csv: file not found"):
        make(project)
    arguments = ["datasheet", "--values", "values.csv", "--report", "report.json", "--config", "signoff/case.toml",
                 "--schematic", "case.schematic.values.csv", "--out", "datasheet.md"]
    assert views.main(arguments) == 2
    assert "case.schematic.values.csv: file not found" in capsys.readouterr().err
    assert not (project / "datasheet.md").exists()


def test_missing_schematic_stamp_fails(project):
    (project / "case.schematic.run.json").unlink()
    with pytest.raises(schematic.SchematicError, match="case.schematic.run.json: file not found"):
        make(project)


def test_schematic_row_missing_fails(project):
    path = project / "case.schematic.values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("noise,")))
    with pytest.raises(schematic.SchematicError, match="no value of rows noise"):
        make(project)


def test_garbled_schematic_line_fails(project):
    with open(project / "case.schematic.values.csv", "a") as stream:
        stream.write("iq,tt vin=2.2,1.3e,uA,schematic\n")
    with pytest.raises(worst.WorstError, match="case.schematic.values.csv:11: '1.3e' is not a number"):
        make(project)


def test_unknown_row_in_values_fails(project):
    (project / "values.csv").write_text(VALUES + "gain,tt vin=1.1,80,dB,layout\n")
    with pytest.raises(views.ViewError, match="gain"):
        make(project)


# command line

def test_main_writes_datasheet(project):
    arguments = ["datasheet", "--values", "values.csv", "--report", "report.json", "--config", "signoff/case.toml",
                 "--schematic", "case.schematic.values.csv", "--out", "datasheet.md"]
    assert views.main(arguments) == 0
    assert (project / "datasheet.md").read_text().startswith("<!-- generated by abbuf.views from values.csv")


def test_main_fails_without_writing(project, capsys):
    write_report(project, {key: value for key, value in REPORT.items() if key != "verdict"})
    arguments = ["datasheet", "--values", "values.csv", "--report", "report.json", "--config", "signoff/case.toml",
                 "--schematic", "case.schematic.values.csv", "--out", "datasheet.md"]
    assert views.main(arguments) == 2
    assert "no verdict" in capsys.readouterr().err
    assert not (project / "datasheet.md").exists()


# lcdbias datasheet

BIAS_LIMITS = """
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 3.3
temp = -40

[[spec]]
name = "ratio_n4a3"
figure = "system_n4a3.ratio_err_pct"
max = 2
unit = "%"
about = "ratio error, 1/4 duty and 1/3 bias"

[[spec]]
name = "ratio_n3a2"
figure = "system_n3a2.ratio_err_pct"
max = 2
unit = "%"
about = "ratio error, 1/3 duty and 1/2 bias"
"""

BIAS_OWN = """
include = "signoff/bias.limits.toml"

[[bench]]
name = "system_n4a3"
deck = "benches/system_n4a3.sp"

[[bench]]
name = "system_n3a2"
deck = "benches/system_n3a2.sp"

[[bench]]
name = "bias_op"
deck = "benches/bias_op.sp"

[[spec]]
name = "cell_iq"
figure = "bias_op.i_ua"
max = 9.5
unit = "uA"
about = "supply current"
"""

BIAS_VALUES = """row,where,value,unit,netlist
ratio_n4a3,tt,0.263,%,layout
ratio_n4a3,ss_m40,0.274,%,layout
ratio_n3a2,tt,2.01,%,layout
ratio_n3a2,ss_m40,0.30,%,layout
cell_iq,tt,4.9,uA,layout
cell_iq,ss_m40,3.8,uA,layout
"""


@pytest.fixture
def bias_project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/bias.limits.toml").write_text(BIAS_LIMITS)
    (tmp_path / "signoff/bias.toml").write_text(BIAS_OWN)
    (tmp_path / "values.csv").write_text(BIAS_VALUES)
    write_report(tmp_path, REPORT | {"figures": {"spec.ratio_n4a3": 0.274, "spec.ratio_n3a2": 2.01},
                                     "checks": {}})
    for name in ("bias.schematic.values.csv", "bias.schematic.run.json"):
        shutil.copy(CASES / name, tmp_path)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def make_bias(root):
    return views.bias_datasheet(root / "values.csv", root / "report.json", root / "signoff/bias.toml", root,
                                root / "bias.schematic.values.csv")


def test_bias_datasheet_gives_each_ratio_by_corner_and_a_miss_just_past_the_bound(bias_project):
    text = make_bias(bias_project)
    assert row_of(text, "ratio_n3a2")[5:8] == ["0.31", "2.01 (miss)", "tt"]
    section = text.split("## Ratio error by corner", 1)[1].split("##", 1)[0]
    assert "| tt | 0.263 | 2.01 |" in section and "| ss_m40 | 0.274 | 0.3 |" in section
    levels = text.split("## Levels and current by corner", 1)[1]
    assert "| tt | 4.9 |" in levels


# by hand: N = 4 gives sqrt(3) = 1.7321 at a = 3, which is also its optimum, and N = 2 gives sqrt(5) = 2.2361 at a = 3
def test_ratio_table_by_hand():
    rows = {int(line.split("|")[1]): [cell.strip() for cell in line.strip("|").split("|")]
            for line in views.ratio_table()[2:]}
    assert sorted(rows) == list(range(2, 9))
    assert rows[4][1:7] == ["2", "1.5275", "3", "1.7321", "3.0000", "3.0000"]
    assert rows[2][4] == "2.2361"
    assert rows[8][5] == "3.8284"


def test_bias_datasheet_refuses_a_values_file_of_another_run(bias_project):
    write_report(bias_project, REPORT | {"figures": {"spec.ratio_n4a3": 0.5}, "checks": {}})
    with pytest.raises(views.ViewError, match="not from one run"):
        make_bias(bias_project)


def test_bias_datasheet_refuses_missing_or_garbled_inputs(bias_project):
    (bias_project / "report.json").write_text("{garbled")
    with pytest.raises(views.ViewError, match="not JSON"):
        make_bias(bias_project)
    (bias_project / "report.json").unlink()
    with pytest.raises(views.ViewError, match="file not found"):
        make_bias(bias_project)


def test_bias_datasheet_needs_a_ratio_row(bias_project):
    (bias_project / "signoff/bias.limits.toml").write_text(BIAS_LIMITS.split("[[spec]]")[0])
    (bias_project / "values.csv").write_text("row,where,value,unit,netlist\ncell_iq,tt,4.9,uA,layout\n")
    (bias_project / "bias.schematic.values.csv").write_text("row,where,value,unit,netlist\ncell_iq,tt,4.8,uA,schematic\n")
    write_report(bias_project, REPORT | {"figures": {}, "checks": {}})
    with pytest.raises(views.ViewError, match="no ratio row"):
        make_bias(bias_project)
