import math
import shutil
import tomllib
from pathlib import Path

import pytest

from abbuf import netlist, sizing, spec
from abbuf.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "lcdbuf.toml"
LIMITS = ROOT / "signoff" / "lcdbuf.limits.toml"
A_P, A_N = 4.5e-9, 7e-9


@pytest.fixture(scope="module")
def sized():
    run = sizing.Sizing(SPEC)
    run.run()
    return run


def spec_copy(tmp_path, old=None, new=None):
    text = SPEC.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    shutil.copy(LIMITS, tmp_path / "lcdbuf.limits.toml")
    path = tmp_path / "lcdbuf.toml"
    path.write_text(text.replace('limits = "../signoff/lcdbuf.limits.toml"', 'limits = "lcdbuf.limits.toml"'))
    return path


# equations against the budget's hand calculations

def test_offset_sum_of_the_first_release_is_1_28_mv():
    pairs = [(A_P, 300e-12, 1.0), (A_P, 120e-12, 0.92), (A_N, 150e-12, 1.36)]
    assert sizing.offset_sigma(pairs) * 1e3 == pytest.approx(1.28, abs=0.01)


def test_offset_sum_of_the_present_cell_is_1_65_mv():
    # the budget's table rounds each σ_VT to 10 uV before it sums, which leaves 1.65 mV against 1.67 mV
    pairs = [(A_P, 300e-12, 1.0), (A_P, 320e-12, 3.15), (A_N, 700e-12, 3.17)]
    assert sizing.offset_sigma(pairs) * 1e3 == pytest.approx(1.65, abs=0.03)


def test_offset_sum_refuses_an_empty_area():
    with pytest.raises(SizingError):
        sizing.offset_sigma([(A_P, 0.0, 1.0)])


def test_quiescent_current_of_the_first_release_is_781_na():
    assert sizing.quiescent_current(28, 28, 31.7e-9, 31.1e-9, 70.7e-9) * 1e9 == pytest.approx(781, abs=1)


def test_translinear_k_of_the_present_cell():
    assert sizing.translinear_k(10.5, 1, 0.5, 0.5) == pytest.approx(42)
    assert sizing.translinear_k(4, 0.5, 0.217, 0.217) == pytest.approx(42.5, abs=0.1)


def test_quiescent_current_of_the_present_cell_is_1_41_ua():
    assert sizing.quiescent_current(42, 42.6, 36.5e-9, 36.1e-9, 78.7e-9) * 1e6 == pytest.approx(1.41, abs=0.01)


def test_unity_gain_frequency_of_the_first_release_is_23_khz():
    assert sizing.unity_gain_frequency(0.95e-6, 6.45e-12) / 1e3 == pytest.approx(23.4, abs=0.1)


def test_settling_of_the_first_release_at_ff_85_is_600_us():
    gm_in = 2 * math.pi * 4e3 * 7.7e-12
    assert sizing.settling_time(1.1, 20.3e-9, 7.7e-12, gm_in) * 1e6 == pytest.approx(600, abs=2)


def test_equivalent_pole_of_the_first_release_is_29_7_khz():
    assert sizing.equivalent_pole(17.2e3, 59.9) / 1e3 == pytest.approx(29.7, abs=0.1)


def test_miller_fault_by_one_equivalent_pole_is_32_8_deg():
    assert sizing.phase_margin(44.0e3, poles=[28.4e3]) == pytest.approx(32.8, abs=0.1)


def test_phase_margin_terms_lag_and_lead():
    assert sizing.phase_margin(1e3, zeros=[1e3]) == pytest.approx(135)
    assert sizing.phase_margin(1e3, pairs=[(1e3, 0.5)]) == pytest.approx(0)
    assert sizing.phase_margin(1e3, doublets=[(1e3, 2e3)]) == pytest.approx(90 - 45 + math.degrees(math.atan(0.5)))


# the loop equation against the study's terms of the hand cell (studies/lcdbuf/results/pm_equation.txt)
HAND_TERMS = dict(gm_n=5.612e-07, gm_p=2.416e-12, cc=3.302e-12, gm_c=6.266e-06, c_x=1.568e-13, c_m=2.207e-13,
                  gm_out=5.904e-05, c_load=1e-9, omega_mirror=2.383e5, omega_fold=1.296e6)


def test_loop_margin_at_ss_m40_2_2_v_1_nf():
    pm, f_u = sizing.loop_margin(**HAND_TERMS)
    assert pm == pytest.approx(58.6, abs=0.1)
    assert f_u / 1e3 == pytest.approx(22.1, abs=0.1)


def test_loop_margin_at_10_pf_and_with_the_miller_capacitors_halved():
    assert sizing.loop_margin(**(HAND_TERMS | {"c_load": 1e-11}))[0] == pytest.approx(72.7, abs=0.1)
    assert sizing.loop_margin(**(HAND_TERMS | {"cc": 1.658e-12}))[0] == pytest.approx(33.4, abs=0.1)


def test_output_impedance_is_the_integrator_below_the_pair():
    # far below the pair both Miller paths integrate, so OUT moves by i/(jω (Cc + C_m))
    omega = 2 * math.pi * 100
    z = sizing.output_impedance(omega, 6e-6, 3e-12, 150e-15, 200e-15, 50e-6, 1e-9)
    assert abs(z * omega * 3.2e-12) == pytest.approx(1, rel=1e-3)


def test_loop_margin_without_a_crossing_fails():
    with pytest.raises(SizingError, match="crossing"):
        sizing.loop_margin(**(HAND_TERMS | {"gm_out": 1e-30}))


def test_stack_segments_at_the_bounds():
    assert sizing.stack_segments(10.0) == 1
    assert sizing.stack_segments(10.01) == 2
    assert sizing.stack_segments(100.0) == 10


@pytest.mark.parametrize("values", [{"tt": 1.0, "ff_85": 3.0, "ss_m40": 2.0}, {"ss_m40": 2.0, "ff_85": 3.0, "tt": 1.0}])
def test_extreme_picks_in_both_orders(values):
    assert sizing.extreme(values, largest=True) == "ff_85"
    assert sizing.extreme(values, largest=False) == "tt"


def test_extreme_of_nothing_fails():
    with pytest.raises(SizingError):
        sizing.extreme({})


# the sizing as a whole

def test_every_group_is_sized_inside_the_fitted_range(sized):
    assert set(sized.sizes) == {row[6] for row in netlist.TOPOLOGY}
    netlist.devices(sized.sizes)


def test_every_group_is_named_in_a_logged_step(sized):
    log = sizing.render_log(sized)
    for group in sized.sizes:
        assert group in log, group


def test_reference_is_solved_at_every_corner(sized):
    assert set(sized.reference_currents) == {corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    # the triode's length is rounded to a whole micrometre
    assert sized.reference_currents["tt"] == pytest.approx(sized.i_ref, rel=0.03)
    assert sized.reference_currents["ff_85"] < sized.reference_currents["tt"] < sized.reference_currents["ss_m40"]


def test_supply_current_meets_the_target_at_tt(sized):
    assert sized.supply == pytest.approx(sized.target("iq_typ"), rel=0.05)


def test_faults_are_predicted_past_their_rows(sized):
    assert sized.predictions["class_ab_doubled_ua"] > sized.limit("iq_typ", "max")
    assert sized.predictions["miller_halved_deg"] < sized.limit("pm", "min")


def test_committed_sizes_and_log_are_the_generator_s_and_the_signed_off_sizes_stay(tmp_path):
    before = (ROOT / "sizing" / "lcdbuf.sizes.toml").read_text()
    assert sizing.main([str(SPEC), "--out", str(tmp_path)]) == 0
    for name in ("lcdbuf.equation.sizes.toml", "lcdbuf.log.md"):
        fresh, committed = (tmp_path / name).read_text(), (ROOT / "sizing" / name).read_text()
        # the refinement writes its own section at the end of the log
        committed = committed.split("\n\n## Refinement\n")[0].rstrip("\n") + "\n"
        assert fresh.rstrip("\n") + "\n" == committed, name
        assert "python -m abbuf.sizing specs/lcdbuf.toml" in fresh.splitlines()[0] + fresh.splitlines()[2]
    assert not (tmp_path / "lcdbuf.sizes.toml").exists()
    assert (ROOT / "sizing" / "lcdbuf.sizes.toml").read_text() == before


# bad input

def test_missing_target_names_file_and_key(tmp_path):
    path = spec_copy(tmp_path, 'settle = "700u"\n', "")
    with pytest.raises(SizingError, match=r"lcdbuf.toml: key 'targets.settle' is missing"):
        sizing.Sizing(path)


def test_level_outside_the_supply_fails(tmp_path):
    path = spec_copy(tmp_path, '"2.2"]', '"3.4"]')
    with pytest.raises(spec.SpecError, match="levels"):
        sizing.Sizing(path)


def test_load_that_does_not_parse_fails(tmp_path):
    path = spec_copy(tmp_path, '"1n"]', '"1 nano"]')
    with pytest.raises(spec.SpecError, match="loads"):
        sizing.Sizing(path)


def test_device_the_kit_lacks_fails(tmp_path):
    path = spec_copy(tmp_path, '"sg13_hv_pmos"', '"nokit"')
    with pytest.raises(spec.SpecError, match="nokit"):
        sizing.Sizing(path)


def test_device_the_kit_lacks_fails_in_sizing_too(tmp_path, monkeypatch):
    monkeypatch.setattr(spec, "KIT_DEVICES", spec.KIT_DEVICES | {"nokit"})
    path = spec_copy(tmp_path, '"sg13_hv_pmos"', '"nokit"')
    with pytest.raises(SizingError, match="devices: the kit has no device 'nokit'"):
        sizing.Sizing(path)


def test_target_the_tables_cannot_reach_fails(tmp_path):
    path = spec_copy(tmp_path, 'iq_typ = "1.2u"', 'iq_typ = "1n"')
    with pytest.raises(SizingError, match=r"lcdbuf.toml: targets.iq_typ.*(tables cannot reach|no operating point)"):
        sizing.Sizing(path).run()


def test_phase_margin_the_capacitors_cannot_reach_fails(tmp_path):
    path = spec_copy(tmp_path, 'pm = "60"', 'pm = "89"')
    with pytest.raises(SizingError, match=r"lcdbuf.toml: .*targets.pm.*pm target"):
        sizing.Sizing(path).run()


def test_main_reports_bad_input_without_writing(tmp_path, capsys):
    path = spec_copy(tmp_path, 'settle = "700u"\n', "")
    out = tmp_path / "out"
    assert sizing.main([str(path), "--out", str(out)]) == 2
    assert "targets.settle" in capsys.readouterr().err
    assert not out.exists()


def test_settling_that_never_converges_fails(monkeypatch):
    run = sizing.Sizing(SPEC)
    monkeypatch.setattr(run, "settle_at", lambda tail_ratio, corner: (1.0, 1e-12))
    with pytest.raises(SizingError, match=r"targets.settle.*did not converge"):
        run.run()
