import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from abbuf import ringcheck

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/cases"))

import dummy_cases  # noqa: E402
import ring_cases  # noqa: E402

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def run(tmp_path, drawer, pair_rows=0, **options):
    path = ring_cases.draw(tmp_path / "case.gds", drawer, **options)
    findings, _ = ringcheck.check(path, "ringcase", pair_rows=pair_rows)
    return findings


def has(findings, text):
    return any(text in finding for finding in findings)


# rings

@pytest.mark.parametrize("drawer", [ring_cases.closed_nmos, ring_cases.closed_pmos])
def test_closed_ring_passes(tmp_path, drawer):
    assert run(tmp_path, drawer) == []


@pytest.mark.parametrize("gap", [0.001, 0.005])
@pytest.mark.parametrize("drawer, kind", [(ring_cases.gap_nmos, "NMOS"), (ring_cases.gap_pmos, "PMOS")])
def test_ring_with_gap_fails(tmp_path, drawer, kind, gap):
    findings = run(tmp_path, drawer, gap=gap)
    assert has(findings, f"{kind} (0.000, 0.000)-(1.700, 1.000) um is in no closed")


def test_device_outside_ring_fails(tmp_path):
    findings = run(tmp_path, ring_cases.misses_device)
    assert findings == ["NMOS (6.000, 0.000)-(7.700, 1.000) um is in no closed p+ tap ring"]


def test_nmos_in_n_ring_fails(tmp_path):
    findings = run(tmp_path, ring_cases.nmos_in_n_ring)
    assert has(findings, "NMOS (0.000, 0.000)-(1.700, 1.000) um is in no closed p+ tap ring (it sits in a closed n+ tap)")


def test_pmos_in_p_ring_fails(tmp_path):
    assert has(run(tmp_path, ring_cases.pmos_in_p_ring), "PMOS (0.000, 0.000)-(1.700, 1.000) um is in no closed n+ tap ring")


def test_pmos_ring_without_nwell_fails(tmp_path):
    findings = run(tmp_path, ring_cases.pmos_ring_outside_well)
    assert has(findings, "has no n+ tap ring inside its own NWell")
    assert has(findings, "is not inside an NWell")


def test_floating_ring_fails(tmp_path):
    assert has(run(tmp_path, ring_cases.floating_ring), "has no contact")


def test_ring_without_metal_fails(tmp_path):
    assert has(run(tmp_path, ring_cases.ring_without_metal), "is not covered by Metal1")


def test_thin_oxide_gate_fails(tmp_path):
    assert has(run(tmp_path, ring_cases.thin_oxide), "without ThickGateOx")


@pytest.mark.parametrize("inner, outer", [("closed", "gap"), ("gap", "closed"), ("closed", "well"), ("well", "closed")])
def test_any_closed_ring_of_the_right_kind_passes(tmp_path, inner, outer):
    assert run(tmp_path, ring_cases.nested, inner=inner, outer=outer) == []


@pytest.mark.parametrize("inner, outer", [("gap", "well"), ("well", "gap")])
def test_no_closed_ring_of_the_right_kind_fails(tmp_path, inner, outer):
    assert has(run(tmp_path, ring_cases.nested, inner=inner, outer=outer), "is in no closed p+ tap ring")


# pair rows

def test_pair_row_with_dummies_passes(tmp_path):
    assert run(tmp_path, ring_cases.pair_row, pair_rows=1) == []


def test_two_pair_rows_in_one_ring_pass(tmp_path):
    assert run(tmp_path, ring_cases.two_pair_rows, pair_rows=2) == []


@pytest.mark.parametrize("extra_left, extra_right", [(True, False), (False, True), (True, True)])
def test_devices_beyond_the_dummies_pass(tmp_path, extra_left, extra_right):
    assert run(tmp_path, ring_cases.pair_row, pair_rows=1, extra_left=extra_left, extra_right=extra_right) == []


@pytest.mark.parametrize("left, right, end", [(False, True, "left"), (True, False, "right")])
def test_pair_row_missing_one_dummy_fails(tmp_path, left, right, end):
    findings = run(tmp_path, ring_cases.pair_row, pair_rows=1, left=left, right=right)
    assert len(findings) == 1
    assert f"no finger {end} of the pair fingers" in findings[0]


@pytest.mark.parametrize("left, right, end", [(False, True, "left"), (True, False, "right")])
def test_other_device_in_place_of_a_dummy_fails(tmp_path, left, right, end):
    findings = run(tmp_path, ring_cases.pair_row, pair_rows=1, left=left, right=right,
                   extra_left=True, extra_right=True)
    assert len(findings) == 1
    assert f"the finger {end} of the pair fingers" in findings[0] and "gate BIAS" in findings[0]


def test_second_row_missing_dummy_fails(tmp_path):
    findings = run(tmp_path, ring_cases.two_pair_rows, pair_rows=2, right_second=False)
    assert len(findings) == 1
    assert "no finger right of the pair fingers" in findings[0]
    assert "(0.600, 4.000)" in findings[0]


def test_half_tied_dummy_fails(tmp_path):
    findings = run(tmp_path, ring_cases.pair_row, pair_rows=1, left=False, half_left=True)
    assert len(findings) == 1
    assert "the finger left of the pair fingers" in findings[0] and "gate VSS" in findings[0]


@pytest.mark.parametrize("flavour, tie", [("nmos", "ring"), ("nmos", "VSS"), ("nmos", "VLCD"),
                                           ("pmos", "ring"), ("pmos", "VLCD")])
def test_dummy_on_a_rail_or_its_ring_passes(tmp_path, flavour, tie):
    assert run(tmp_path, ring_cases.pair_row, pair_rows=1, flavour=flavour, tie=tie) == []


@pytest.mark.parametrize("flavour, kind", [("nmos", "p+"), ("pmos", "n+")])
@pytest.mark.parametrize("tie", ["none", "BIAS"])
def test_dummy_off_every_rail_fails(tmp_path, flavour, kind, tie):
    findings = run(tmp_path, ring_cases.pair_row, pair_rows=1, flavour=flavour, tie=tie)
    assert len(findings) == 2
    for end, finding in zip(("left", "right"), findings):
        assert f"the dummy {end} of the pair fingers" in finding and "is a floating dummy" in finding
        assert f"joins no closed {kind} tap ring around it" in finding


def test_floating_dummies_in_two_rows_fail(tmp_path):
    findings = run(tmp_path, ring_cases.two_pair_rows, pair_rows=2, tie="none")
    assert len(findings) == 4 and all("is a floating dummy" in finding for finding in findings)


def test_no_pair_row_fails_when_expected(tmp_path):
    assert run(tmp_path, ring_cases.closed_nmos, pair_rows=1) == [
        "no pair row found (a row with a gate on INP or INN), expected 1"]


@pytest.mark.parametrize("expected", [1, 3])
def test_wrong_pair_row_count_fails(tmp_path, expected):
    assert run(tmp_path, ring_cases.two_pair_rows, pair_rows=expected) == [f"found 2 pair rows, expected {expected}"]


def test_pair_rows_unchecked_by_default(tmp_path):
    assert run(tmp_path, ring_cases.pair_row, left=False) == []


# dummies of the layout generator

@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dummy_cases")
    return {name: dummy_cases.build(folder / name, floating) for name, floating in dummy_cases.CASES.items()}


def test_generated_pair_with_tied_dummies_passes(generated):
    findings, summary = ringcheck.check(generated["tied"], dummy_cases.CELL, pair_rows=2)
    assert findings == []
    assert summary.endswith("2 pair rows checked")


def test_generated_pair_with_floating_dummies_fails(generated):
    findings, _ = ringcheck.check(generated["floating"], dummy_cases.CELL, pair_rows=2)
    assert len(findings) == 4
    for finding in findings:
        assert "is a floating dummy" in finding and "joins no closed p+ tap ring" in finding
    ends = sorted(end for finding in findings for end in ("left", "right") if f"the dummy {end} of" in finding)
    assert ends == ["left", "left", "right", "right"]


def test_generated_floating_dummies_fail_on_the_command_line(generated):
    result = subprocess.run([PYTHON_EXE, "-m", "abbuf.ringcheck", str(generated["floating"]),
                             "--cell", dummy_cases.CELL, "--pair-rows", "2"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.count("is a floating dummy") == 4
    assert result.stdout.splitlines()[-1] == "ringcheck: FAIL (4 findings)"


# inputs

def test_missing_file_fails(tmp_path):
    findings, _ = ringcheck.check(tmp_path / "none.gds", "ringcase")
    assert findings and "not found" in findings[0]


def test_missing_cell_fails(tmp_path):
    path = ring_cases.draw(tmp_path / "case.gds", ring_cases.closed_nmos)
    assert ringcheck.check(path, "lcdbuf")[0] == [f"GDS {path} has no cell lcdbuf"]


def test_no_devices_fails(tmp_path):
    assert has(run(tmp_path, ring_cases.no_devices), "has no MOS gate")


def unreadable(tmp_path, kind):
    """A GDS header followed by junk, a GDS cut short inside its records, an empty file, or text."""
    path = tmp_path / f"{kind}.gds"
    if kind == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    elif kind == "truncated":
        whole = ring_cases.draw(tmp_path / "whole.gds", ring_cases.pair_row).read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    elif kind == "empty":
        path.write_bytes(b"")
    else:
        path.write_text("this is no GDS\n")
    return path


@pytest.mark.parametrize("kind", ["garbled", "truncated", "empty", "text"])
def test_unreadable_gds_fails(tmp_path, kind):
    findings, summary = ringcheck.check(unreadable(tmp_path, kind), "ringcase", pair_rows=1)
    assert len(findings) == 1 and "is unreadable" in findings[0]
    assert summary == "nothing checked"


def test_missing_contact_layer_fails(tmp_path):
    path = ring_cases.draw(tmp_path / "case.gds", ring_cases.closed_nmos)
    layout = db.Layout()
    layout.read(str(path))
    layout.delete_layer(layout.find_layer(6, 0))
    layout.write(str(path))
    assert has(ringcheck.check(path, "ringcase")[0], "layer Cont 6/0 is not in the GDS")


def test_two_top_cells_need_a_cell_name(tmp_path):
    path = ring_cases.draw(tmp_path / "case.gds", ring_cases.closed_nmos)
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("other")
    layout.write(str(path))
    assert has(ringcheck.check(path)[0], "2 top cells")
    assert ringcheck.check(path, "ringcase")[0] == []


def test_crash_is_a_fail(tmp_path, monkeypatch, capsys):
    path = ring_cases.draw(tmp_path / "case.gds", ring_cases.closed_nmos)

    def broken(*args, **kwargs):
        raise RuntimeError("boom")

    monkeypatch.setattr(ringcheck, "check_taps", broken)
    assert ringcheck.main([str(path), "--cell", "ringcase"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "ringcheck: FAIL (1 findings)"


# command lines

@pytest.mark.parametrize("drawer, code, last", [
    (ring_cases.closed_nmos, 0, "ringcheck: PASS"),
    (ring_cases.gap_nmos, 1, "ringcheck: FAIL (1 findings)"),
])
def test_module_under_python_exe(tmp_path, drawer, code, last):
    path = ring_cases.draw(tmp_path / "case.gds", drawer)
    result = subprocess.run([PYTHON_EXE, "-m", "abbuf.ringcheck", str(path), "--cell", "ringcase"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == code, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == last


@pytest.mark.parametrize("drawer, code, last", [
    (ring_cases.pair_row, 0, "ringcheck: PASS"),
    (ring_cases.closed_nmos, 1, "ringcheck: FAIL (1 findings)"),
])
def test_klayout_batch(tmp_path, drawer, code, last):
    path = ring_cases.draw(tmp_path / "case.gds", drawer)
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "abbuf/ringcheck.py"), "-rd", f"gds={path}",
                             "-rd", "cell=ringcase", "-rd", "pair_rows=1"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == code, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == last


def test_missing_file_fails_on_the_command_line(tmp_path):
    result = subprocess.run([PYTHON_EXE, "-m", "abbuf.ringcheck", str(tmp_path / "none.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "ringcheck: FAIL (1 findings)"


@pytest.mark.parametrize("kind", ["garbled", "truncated"])
def test_unreadable_gds_fails_on_the_command_line(tmp_path, kind):
    result = subprocess.run([PYTHON_EXE, "-m", "abbuf.ringcheck", str(unreadable(tmp_path, kind)),
                             "--cell", "ringcase", "--pair-rows", "1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "is unreadable" in result.stdout
    assert result.stdout.splitlines()[-1] == "ringcheck: FAIL (1 findings)"


def test_negative_pair_row_count_fails(tmp_path, capsys):
    path = ring_cases.draw(tmp_path / "case.gds", ring_cases.pair_row)
    assert ringcheck.main([str(path), "--pair-rows", "-1"]) == 1
    assert "is negative" in capsys.readouterr().out
