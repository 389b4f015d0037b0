import shutil
from pathlib import Path

import pytest

from abbuf import spec

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def copy(tmp_path):
    (tmp_path / "specs").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/lcdbuf.limits.toml", tmp_path / "signoff")
    target = tmp_path / "specs/lcdbuf.toml"
    target.write_text((ROOT / "specs/lcdbuf.toml").read_text())
    return target


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_project_spec_loads():
    loaded = spec.load(ROOT / "specs/lcdbuf.toml")
    assert loaded.vlcd == pytest.approx(3.3)
    assert loaded.levels == pytest.approx((1.1, 1.65, 2.2))
    assert loaded.loads == pytest.approx((100e-12, 330e-12, 1e-9))
    assert loaded.rows["iq_typ"]["max"] == 2.0
    assert len(loaded.corners) == 9


@pytest.mark.parametrize("text, expected", [("1n", 1e-9), ("330p", 330e-12), ("2.2", 2.2), ("1meg", 1e6), ("5m", 5e-3)])
def test_value(text, expected):
    assert spec.value(text, "x") == pytest.approx(expected)


@pytest.mark.parametrize("text", ["1 nF", "abc", "", "1x"])
def test_garbled_value(text):
    with pytest.raises(spec.SpecError, match="is not a number"):
        spec.value(text, "x")


def test_missing_key_names_file_and_key(copy):
    edit(copy, 'light_load = "10p"\n', "")
    with pytest.raises(spec.SpecError, match=r"lcdbuf.toml: key 'light_load' is missing"):
        spec.load(copy)


def test_unit_that_does_not_parse(copy):
    edit(copy, '"330p"', '"330 pF"')
    with pytest.raises(spec.SpecError, match=r"lcdbuf.toml: loads: '330 pF'"):
        spec.load(copy)


# just inside and just past the supply
def test_level_at_edge_of_supply(copy):
    edit(copy, '"2.2"]', '"3.29"]')
    assert spec.load(copy).levels[-1] == pytest.approx(3.29)
    edit(copy, '"3.29"]', '"3.31"]')
    with pytest.raises(spec.SpecError, match="levels: level 3.31 V lies outside the supply"):
        spec.load(copy)


def test_negative_level(copy):
    edit(copy, '"1.1"', '"-0.1"')
    with pytest.raises(spec.SpecError, match="outside the supply"):
        spec.load(copy)


def test_unknown_device(copy):
    edit(copy, '"rppd"]', '"nokit_nmos"]')
    with pytest.raises(spec.SpecError, match="nokit_nmos is not one of"):
        spec.load(copy)


def test_missing_limits_file(copy):
    (copy.parent.parent / "signoff/lcdbuf.limits.toml").unlink()
    with pytest.raises(spec.SpecError, match="file not found"):
        spec.load(copy)


def test_garbled_toml(copy):
    copy.write_text(copy.read_text() + "\nvlcd = = 3\n")
    with pytest.raises(spec.SpecError, match="lcdbuf.toml"):
        spec.load(copy)


def test_command_line_fails_on_bad_file(copy, capsys):
    edit(copy, 'vlcd = "3.3"\n', "")
    assert spec.main([str(copy)]) == 2
    assert "key 'vlcd' is missing" in capsys.readouterr().err
