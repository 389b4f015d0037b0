import json
import shutil
from pathlib import Path

import pytest

from abbuf import report, schematic, views, worst

CASES = Path(__file__).resolve().parent / "cases" / "report"
BENCHES = ["iq", "loopgain", "offset", "noise"]


@pytest.fixture
def case(tmp_path, monkeypatch):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def files(root):
    return {
        "schematic": root / "case.schematic.values.csv",
        "extracted": root / "case.extracted.values.csv",
        "report": root / "case.report.json",
        "out": root / "report" / "case.md",
    }


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def recorded(root, name, value):
    path = root / "case.report.json"
    found = json.loads(path.read_text())
    found["figures"][f"spec.{name}"] = value
    path.write_text(json.dumps(found))


def make(root):
    return report.block_report(root / "case.toml", root, files(root))


def row_of(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} ")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def reverse_values(path):
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header, *lines[::-1]]) + "\n")


# worst values, before and after extraction

def test_every_row_in_the_configuration_order(case):
    text, _ = make(case)
    rows = [line.split("|")[1].strip() for line in text.splitlines() if line.startswith("| ")][1:]
    assert rows == ["iq", "pm", "offset", "area", "noise (stretch)", "pm_light"]


@pytest.mark.parametrize("reverse", [False, True])
def test_max_row_worst_is_the_greatest_in_either_order(case, reverse):
    if reverse:
        reverse_values(case / "case.schematic.values.csv")
        reverse_values(case / "case.extracted.values.csv")
    text, _ = make(case)
    assert row_of(text, "iq") == ["iq", "≤ 3.5", "uA", "2.9", "ss_m40 vin=2.2", "yes", "3.1", "ss_m40 vin=2.2", "yes"]


@pytest.mark.parametrize("reverse", [False, True])
def test_min_row_worst_is_the_least_in_either_order(case, reverse):
    if reverse:
        reverse_values(case / "case.schematic.values.csv")
        reverse_values(case / "case.extracted.values.csv")
    text, _ = make(case)
    assert row_of(text, "pm")[3:] == ["52", "ss_m40 cload=1n vin=2.2", "yes", "49.9", "ss_m40 cload=1n vin=2.2", "no"]


# By hand, the schematic's margins inside -11 to 11 mV are 7, 8, 9 and 6, so +5 mV at 2.2 V is its worst; the
# extracted ones are 6, 7, 8 and 4.5, so +6.5 mV.
def test_two_sided_row_by_hand(case):
    text, _ = make(case)
    assert row_of(text, "offset")[1:] == ["≥ -11, ≤ 11", "mV", "5", "tt vin=2.2, 3sigma of 40 samples", "yes",
                                          "6.5", "tt vin=2.2, 3sigma of 40 samples", "yes"]


def test_layout_figure_has_no_schematic_value(case):
    text, _ = make(case)
    assert row_of(text, "area")[3:] == ["layout only", "", "", "12427.3", "the bounding box of lcdbuf", "yes"]


# by hand: 3.5001 - 3.5 = 0.0001 uA past a max of 3.5, and 50 - 49.999 = 0.001 deg past a min of 50
def test_row_of_the_run_on_the_schematic_says_so(case):
    edit(case / "case.extracted.values.csv", "pm_light,ff_85 cload=10p vin=2.2,55.0,deg,layout",
         "pm_light,ff_85 cload=10p vin=2.2,55.0,deg,schematic")
    text, _ = make(case)
    assert row_of(text, "pm_light")[7] == "ff_85 cload=10p vin=2.2 (layout and schematic netlist)"
    assert row_of(text, "pm")[7] == "ss_m40 cload=1n vin=2.2"


def test_values_just_past_each_bound_are_misses(case):
    edit(case / "case.extracted.values.csv", "iq,ss_m40 vin=2.2,3.1,", "iq,ss_m40 vin=2.2,3.5001,")
    recorded(case, "iq", 3.5001)
    edit(case / "case.schematic.values.csv", "pm,ss_m40 cload=1n vin=2.2,52.0,", "pm,ss_m40 cload=1n vin=2.2,49.999,")
    text, missed = make(case)
    assert row_of(text, "iq")[6:] == ["3.5001", "ss_m40 vin=2.2", "no"]
    assert row_of(text, "pm")[3:6] == ["49.999", "ss_m40 cload=1n vin=2.2", "no"]
    lines = [str(miss) for miss in missed]
    assert "iq, extracted: 3.5001 uA at ss_m40 vin=2.2, 0.0001 uA outside ≤ 3.5" in lines
    assert "pm, schematic: 49.999 deg at ss_m40 cload=1n vin=2.2, 0.001 deg outside ≥ 50" in lines


def test_values_on_each_bound_are_met(case):
    edit(case / "case.extracted.values.csv", "iq,ss_m40 vin=2.2,3.1,", "iq,ss_m40 vin=2.2,3.5,")
    recorded(case, "iq", 3.5)
    edit(case / "case.schematic.values.csv", "pm,ss_m40 cload=1n vin=2.2,52.0,", "pm,ss_m40 cload=1n vin=2.2,50,")
    text, _ = make(case)
    assert row_of(text, "iq")[8] == "yes"
    assert row_of(text, "pm")[5] == "yes"


# by hand: 50 - 49.9 = 0.1 deg and 137.5 - 100 = 37.5 uVrms
def test_misses_are_listed_last_with_their_distance(case):
    text, missed = make(case)
    assert [str(miss) for miss in missed] == [
        "pm, extracted: 49.9 deg at ss_m40 cload=1n vin=2.2, 0.1 deg outside ≥ 50",
        "noise, extracted: 137.5 uVrms at ff_85 vin=1.1, 37.5 uVrms outside ≤ 100, stretch row",
    ]
    assert text.rstrip().endswith("\n".join(f"- {miss}" for miss in missed))


def test_run_and_pass_are_named(case):
    text, _ = make(case)
    assert "`make schematic` of 1970-01-01 00:00 UTC on commit 0123456 (committed 1970-01-01)" in text
    assert "(signoff 1.6c)" in text and "verdict is OPEN" in text


# refused inputs

@pytest.mark.parametrize("name", ["case.schematic.values.csv", "case.schematic.run.json",
                                  "case.extracted.values.csv", "case.report.json"])
def test_missing_file_fails_naming_it(case, name):
    (case / name).unlink()
    with pytest.raises(ValueError, match=f"{name}: file not found"):
        make(case)


@pytest.mark.parametrize("name, line", [("case.schematic.values.csv", "iq,tt vin=1.1,1.3,"),
                                        ("case.extracted.values.csv", "iq,tt vin=1.1,1.4,")])
def test_garbled_line_fails_naming_it(case, name, line):
    edit(case / name, line, "iq,tt vin=1.1,1.2 uA,")
    with pytest.raises(worst.WorstError, match=f"{name}:2: '1.2 uA' is not a number"):
        make(case)


@pytest.mark.parametrize("name", ["case.schematic.values.csv", "case.extracted.values.csv"])
def test_short_line_fails_naming_it(case, name):
    with open(case / name, "a") as stream:
        stream.write("iq,tt vin=2.2\n")
    with pytest.raises(worst.WorstError, match=f"{name}:[0-9]+: 2 columns"):
        make(case)


@pytest.mark.parametrize("name", ["case.schematic.values.csv", "case.extracted.values.csv"])
def test_missing_row_fails(case, name):
    path = case / name
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("pm_light,")))
    with pytest.raises(ValueError, match=f"{name}: no value of rows pm_light"):
        make(case)


def test_extracted_line_in_the_schematic_file_fails(case):
    edit(case / "case.schematic.values.csv", "iq,tt vin=1.1,1.3,uA,schematic", "iq,tt vin=1.1,1.3,uA,layout")
    with pytest.raises(schematic.SchematicError, match="iq did not run on the schematic"):
        make(case)


def test_bench_added_since_the_pass_fails(case):
    with open(case / "case.toml", "a") as stream:
        stream.write('\n[[bench]]\nname = "psrr"\ndeck = "benches/psrr.sp"\n')
    with pytest.raises(schematic.SchematicError, match="run make schematic"):
        make(case)


def test_report_of_another_run_fails(case):
    recorded(case, "iq", 2.6)
    with pytest.raises(views.ViewError, match="not from one run"):
        make(case)


# command line

def test_main_prints_and_writes_the_misses(case, capsys):
    (case / "build/schematic").mkdir(parents=True)
    (case / "build/signoff/case/spec").mkdir(parents=True)
    shutil.copy(case / "case.schematic.values.csv", case / "build/schematic/case.values.csv")
    shutil.copy(case / "case.schematic.run.json", case / "build/schematic/case.run.json")
    shutil.copy(case / "case.extracted.values.csv", case / "build/signoff/case/spec/values.csv")
    shutil.copy(case / "case.report.json", case / "build/signoff/case/report.json")

    assert report.main(["case.toml"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-3:] == ["misses (2):",
                        "  case pm, extracted: 49.9 deg at ss_m40 cload=1n vin=2.2, 0.1 deg outside ≥ 50",
                        "  case noise, extracted: 137.5 uVrms at ff_85 vin=1.1, 37.5 uVrms outside ≤ 100, stretch row"]
    assert "## Misses" in (case / "build/report/case.md").read_text()

    (case / "build/signoff/case/report.json").unlink()
    assert report.main(["case.toml"]) == 2
    assert "build/signoff/case/report.json: file not found" in capsys.readouterr().err
    assert not (case / "build/report/case.md").exists()


# gathering the schematic pass

@pytest.fixture
def runs(case, monkeypatch):
    monkeypatch.setattr(schematic, "git", lambda root, *arguments: {"rev-parse": "0" * 40, "show": "1970-01-01",
                                                                     "status": ""}[arguments[0]])
    folder = case / "build/schematic/case"
    for bench in BENCHES:
        (folder / bench / "spec").mkdir(parents=True)
        shutil.copy(case / f"sim_{bench}.csv", folder / bench / "spec/values.csv")
        (folder / bench / "spec/table.md").write_text(f"{schematic.TABLE_HEADER}\n|---|\n| {bench} row |\n")
        (folder / f"{bench}.status").write_text("0\n")
        (folder / f"{bench}.log").write_text("Not a sign-off.\n")
    return folder


def gather(case):
    return schematic.gather(case / "case.toml", case, case / "build")


def test_gather_writes_every_bench_row_with_a_stamp(case, runs):
    written, lines = gather(case)
    assert written == case / "build/schematic/case.values.csv"
    assert written.read_text() == (case / "case.schematic.values.csv").read_text()
    assert lines == ["iq: 1 row", "loopgain: 2 rows", "offset: 1 row", "noise: 1 row"]
    stamp = schematic.read_stamp(case / "build/schematic/case.run.json")
    assert stamp["benches"] == BENCHES and stamp["changed"] is False
    assert (case / "build/schematic/case.table.md").read_text().count(" row |") == 4


def test_exit_of_one_with_a_missed_row_is_taken(case, runs):
    edit(runs / "loopgain/spec/values.csv", "52.0", "49.5")
    (runs / "loopgain.status").write_text("1\n")
    _, lines = gather(case)
    assert "loopgain: 2 rows, missed pm" in lines


@pytest.mark.parametrize("noise", ["95.0", "137.5"])
def test_exit_of_one_without_a_binding_miss_fails(case, runs, noise):
    edit(runs / "noise/spec/values.csv", "95.0", noise)
    (runs / "noise.status").write_text("1\n")
    with pytest.raises(schematic.SchematicError, match="bench noise: .* so a run failed"):
        gather(case)
    assert not (case / "build/schematic/case.values.csv").exists()


def test_row_without_a_value_fails_with_the_reason(case, runs):
    path = runs / "loopgain/spec/values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("pm_light,")))
    (runs / "loopgain.status").write_text("1\n")
    (runs / "loopgain.log").write_text("row pm_light, not measured: 1 of 2 runs gave no value: at tt, "
                                       "ngspice: Timestep too small\n")
    with pytest.raises(schematic.SchematicError, match="row pm_light has no value: 1 of 2 runs .* too small"):
        gather(case)


def test_every_failed_bench_is_named(case, runs):
    (runs / "iq.status").unlink()
    (runs / "noise.status").write_text("2\n")
    (runs / "noise.log").write_text("error: signoff/case.toml: unknown key\n")
    with pytest.raises(schematic.SchematicError) as error:
        gather(case)
    assert "2 of 4 benches failed" in str(error.value)
    assert "iq.status not found" in str(error.value)
    assert "signoff sim exited 2: error: signoff/case.toml: unknown key" in str(error.value)


def test_benches_are_listed_from_the_configuration(case, capsys):
    with open(case / "case.toml", "a") as stream:
        stream.write('\n[[bench]]\nname = "psrr"\ndeck = "benches/psrr.sp"\n')
    assert schematic.main(["benches", "case.toml"]) == 0
    assert capsys.readouterr().out.split() == [*BENCHES, "psrr"]


def test_row_of_no_bench_fails_the_listing(case, capsys):
    edit(case / "case.toml", 'figure = "loopgain.pm_deg"', 'figure = "loopgain_light.pm_deg"')
    assert schematic.main(["benches", "case.toml"]) == 2
    assert "pm_light" in capsys.readouterr().err
