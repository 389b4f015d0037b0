import shutil

import pytest

from abbuf import kit
from abbuf.kit import KitError

NINE = ("tt", "ss_m40", "ss_85", "ff_m40", "ff_85", "sf_m40", "sf_85", "fs_m40", "fs_85")

CORNER = """
[[corner]]
name = "{name}"
process = "{process}"
vdd = 3.3
temp = {temp}
"""


def limits(tmp_path, text):
    path = tmp_path / "nokit.limits.toml"
    path.write_text('kind = "analog"\n' + text)
    return path


# corners

def test_nine_corners_of_the_limits_file_in_order():
    corners = kit.corners()
    assert tuple(corner.name for corner in corners) == NINE
    assert corners[0] == kit.Corner("tt", "tt", 3.3, 27.0)
    assert kit.corner("ss_m40") == kit.Corner("ss_m40", "ss", 3.3, -40.0, "wcs")
    assert {corner.process for corner in corners} == set(kit.PROCESSES)


def test_corners_follow_the_file_order(tmp_path):
    path = limits(tmp_path, CORNER.format(name="hot", process="ff", temp=85) + CORNER.format(name="cold", process="ss", temp=-40))
    assert [corner.name for corner in kit.corners(path)] == ["hot", "cold"]
    assert kit.corner("cold", path).temp_c == -40.0


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[corner\\]\\] table"),
    ('corner = "tt"\n', "no \\[\\[corner\\]\\] table"),
    (CORNER.format(name="tt", process="tt", temp=27).replace("vdd = 3.3\n", ""), "corner 1 lacks or garbles"),
    (CORNER.format(name="tt", process="tt", temp='"warm"'), "corner 1 lacks or garbles"),
    (CORNER.format(name="tt", process="tt", temp=27) + CORNER.format(name="hot", process="nokit", temp=85),
     "corner hot has process 'nokit'"),
    (CORNER.format(name="tt", process="tt", temp=27) * 2, "repeated"),
    ("[[corner]\n", "Expected"),
], ids=["none", "not_a_table", "no_vdd", "garbled_temp", "unknown_process", "repeated", "bad_toml"])
def test_bad_limits_file_fails_naming_it(tmp_path, text, message):
    path = limits(tmp_path, text)
    with pytest.raises(KitError, match=message) as caught:
        kit.corners(path)
    assert str(path) in str(caught.value)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(KitError, match="nokit.limits.toml does not exist"):
        kit.corners(tmp_path / "nokit.limits.toml")


def test_unknown_corner_fails():
    with pytest.raises(KitError, match="unknown corner 'nokit'.*lcdbuf.limits.toml has tt, ss_m40"):
        kit.corner("nokit")


@pytest.mark.parametrize("mismatch, resistors, lines", [
    (False, False, [".lib {models}/cornerMOShv.lib mos_ss", ".temp -40"]),
    (True, True, [".lib {models}/cornerMOShv.lib mos_ss_mismatch", ".lib {models}/cornerRES.lib res_wcs", ".temp -40"]),
])
def test_model_lines_of_a_corner(mismatch, resistors, lines):
    expected = [line.format(models=kit.MODELS) for line in lines]
    assert kit.model_lines(kit.corner("ss_m40"), mismatch=mismatch, resistors=resistors) == expected


def test_bench_model_lines_leave_the_temperature_to_signoff():
    lines = kit.model_lines(kit.corner("ss_m40"), resistors=True, temperature=False)
    assert lines == [f".lib {kit.MODELS}/cornerMOShv.lib mos_ss", f".lib {kit.MODELS}/cornerRES.lib res_wcs"]


# the kit's own files

def test_fitted_ranges_and_mismatch_of_the_kit():
    nmos, pmos = kit.device("sg13_hv_nmos"), kit.device("sg13_hv_pmos")
    assert (nmos.polarity, nmos.primitive, pmos.polarity, pmos.primitive) == ("n", "nsg13_hv_nmos", "p", "nsg13_hv_pmos")
    assert (nmos.min_length_um, nmos.max_length_um) == (0.45, 10.0)
    assert (pmos.min_length_um, pmos.max_length_um) == (0.40, 10.0)
    assert (nmos.min_finger_um, nmos.max_finger_um) == (0.30, 10.0)
    assert nmos.a_vt_mv_um == pytest.approx(7.0) and pmos.a_vt_mv_um == pytest.approx(4.5)


@pytest.mark.parametrize("l_um, fitted", [(0.44, False), (0.45, True), (10.0, True), (10.01, False)])
def test_nmos_fitted_length_just_inside_and_past(l_um, fitted):
    assert kit.device("sg13_hv_nmos").fitted_length(l_um) is fitted


@pytest.mark.parametrize("w_um, fitted", [(0.29, False), (0.30, True), (10.0, True), (10.01, False)])
def test_fitted_finger_just_inside_and_past(w_um, fitted):
    assert kit.device("sg13_hv_pmos").fitted_finger(w_um) is fitted


def copied_kit(tmp_path, parm=None, mismatch=None):
    """A kit under tmp_path with the real model files, changed where asked."""
    source = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice"
    target = tmp_path / "pdk" / kit.KIT / "libs.tech" / "ngspice"
    (target / "models").mkdir(parents=True)
    shutil.copy(source / ".spiceinit", target / ".spiceinit")
    for name, change in ((kit.PARM_FILE[1], parm), (kit.MISMATCH_FILE[1], mismatch)):
        text = (source / "models" / name).read_text()
        (target / "models" / name).write_text(change(text) if change else text)
    return tmp_path / "pdk"


def test_ranges_and_mismatch_are_read_from_the_files(monkeypatch, tmp_path):
    root = copied_kit(tmp_path, parm=lambda text: text.replace("(0.40 - 10)um   pmos", "(0.35 - 12)um   pmos"),
                      mismatch=lambda text: text.replace("nmos_delvto_mm  = 0.007", "nmos_delvto_mm  = 0.0081"))
    monkeypatch.setenv("PDK_ROOT", str(root))
    pmos, nmos = kit.device("sg13_hv_pmos"), kit.device("sg13_hv_nmos")
    assert (pmos.min_length_um, pmos.max_length_um) == (0.35, 12.0)
    assert nmos.a_vt_mv_um == pytest.approx(8.1) and pmos.a_vt_mv_um == pytest.approx(4.5)


@pytest.mark.parametrize("parm, mismatch, message", [
    (lambda text: text.replace("pmos\n", "\n"), None, "sg13g2_moshv_parm.lib does not state the fitted L"),
    (lambda text: text.replace("W = (", "W (").replace("W=(", "W ("), None, "does not state the fitted L of both devices and the fitted W"),
    (None, lambda text: text.replace("sg13g2_hv_pmos_delvto_mm", "sg13g2_hv_pmos_other"), "sets no sg13g2_hv_pmos_delvto_mm"),
], ids=["no_pmos_length", "no_width", "no_pmos_mismatch"])
def test_kit_file_without_its_line_fails(monkeypatch, tmp_path, parm, mismatch, message):
    monkeypatch.setenv("PDK_ROOT", str(copied_kit(tmp_path, parm, mismatch)))
    with pytest.raises(KitError, match=message):
        kit.devices()


def test_missing_model_file_fails(monkeypatch, tmp_path):
    root = copied_kit(tmp_path)
    (root / kit.KIT / "libs.tech" / "ngspice" / "models" / kit.MISMATCH_FILE[1]).unlink()
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(KitError, match="sg13g2_moshv_mismatch.lib does not exist"):
        kit.devices()


# kit and device names

def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.devices()


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match=f"kit ihp-sg13g2 not found under PDK_ROOT={tmp_path / 'nokit'}"):
        kit.spiceinit()
    with pytest.raises(KitError, match="not found"):
        kit.device("sg13_hv_nmos")


def test_unknown_device_fails():
    with pytest.raises(KitError, match="no device 'nokit'; known devices: sg13_hv_nmos, sg13_hv_pmos"):
        kit.device("nokit")
