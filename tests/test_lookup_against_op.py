import dataclasses
import math

import pytest

from abbuf import kit, ngspice
from abbuf.lookup import lookup

RUN_ROOT = ngspice.RUN_ROOT / "lookup_op"
TOLERANCE = 0.05
FIGURES = ("id_a_per_um", "vgs_v", "gm_id")
VDS_V = 1.0
PMOS_RAIL_V = 3.3
SWEEP_STOP_V = 2.0
SWEEP_STEP_V = 0.001

# device, corner, region, L between table rows, gm/ID
POINTS = [
    ("sg13_hv_nmos", "tt", "weak", 4.0, 25.0),
    ("sg13_hv_nmos", "tt", "moderate", 4.0, 12.0),
    ("sg13_hv_nmos", "tt", "strong", 0.8, 6.0),
    ("sg13_hv_nmos", "ss_m40", "weak", 4.0, 25.0),
    ("sg13_hv_nmos", "ss_m40", "moderate", 4.0, 12.0),
    ("sg13_hv_nmos", "ss_m40", "strong", 0.8, 6.0),
    # the PMOS peaks at 24.9 /V at tt, so its weak point is taken at 0.88 of the peak as for the NMOS
    ("sg13_hv_pmos", "tt", "weak", 4.0, 22.0),
    ("sg13_hv_pmos", "tt", "moderate", 4.0, 12.0),
    ("sg13_hv_pmos", "tt", "strong", 0.8, 6.0),
    ("sg13_hv_pmos", "ss_m40", "weak", 4.0, 25.0),
    ("sg13_hv_pmos", "ss_m40", "moderate", 4.0, 12.0),
    ("sg13_hv_pmos", "ss_m40", "strong", 0.8, 6.0),
]

# drawn W and fingers, with the tables' own single 1 um finger as the control of the L interpolation
LAYOUTS = [(1.0, 1), (3.0, 1), (3.0, 2)]

# ID/W of the short NMOS changes unevenly between the tabled finger widths of 1, 2 and 5 um, so interpolating in log W
# misses these points; no sized group draws an NMOS shorter than 2 um
MISSES = {
    "sg13_hv_nmos-tt-strong-3x2": "ID/W +7.4 % at 1.5 um fingers, L = 0.8 um",
    "sg13_hv_nmos-ss_m40-strong-3x1": "ID/W -6.4 % at a 3 um finger, L = 0.8 um",
    "sg13_hv_nmos-ss_m40-strong-3x2": "ID/W +14.2 % at 1.5 um fingers, L = 0.8 um",
}


def case_id(device, corner, region, w_um, fingers):
    return f"{device}-{corner}-{region}-{w_um:g}x{fingers}"


def cases():
    """Every point in every layout. A listed miss expects the comparison to fail and nothing else."""
    found = []
    for device, corner, region, l_um, gm_id in POINTS:
        for w_um, fingers in LAYOUTS:
            name = case_id(device, corner, region, w_um, fingers)
            marks = []
            if name in MISSES:
                marks.append(pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[name]))
            found.append(pytest.param(device, corner, l_um, gm_id, w_um, fingers, id=name, marks=marks))
    return found


# comparison

def deviations(looked_up, simulated):
    """Relative deviation of each figure, simulated against looked up."""
    return {name: simulated[name] / looked_up[name] - 1 for name in FIGURES}


def worst(found):
    """The figure that deviates most, where a non-finite deviation counts as the worst."""
    def size(name):
        value = found[name]
        return abs(value) if math.isfinite(value) else math.inf

    name = max(found, key=size)
    return name, found[name]


def check(looked_up, simulated, tolerance=TOLERANCE):
    found = deviations(looked_up, simulated)
    name, value = worst(found)
    listed = ", ".join(f"{figure} {found[figure]:+.2%}" for figure in FIGURES)
    if not abs(value) <= tolerance:
        raise AssertionError(f"{name} deviates by {value:+.2%}, more than {tolerance:.0%} ({listed})")
    return found


# deck

def deck(device, corner, l_um, w_um, fingers, point):
    """Two copies of the device, one biased at the looked-up VGS and one swept for the looked-up current."""
    primitive = kit.device(device).primitive
    nmos = kit.device(device).polarity == "n"
    drain_a = point.id_a_per_um * w_um
    instance = f"{device} w={w_um:g}u l={l_um:g}u ng={fingers} m=1"
    if nmos:
        bias = ["vrail rail 0 0", f"vgs g rail dc {point.vgs_v:.6g}", f"vds d rail dc {VDS_V:g}",
                "vsweep sweep_g rail dc 0", f"vsweep_ds sweep_d rail dc {VDS_V:g}"]
    else:
        bias = [f"vrail rail 0 {PMOS_RAIL_V:g}", f"vgs rail g dc {point.vgs_v:.6g}", f"vds rail d dc {VDS_V:g}",
                "vsweep rail sweep_g dc 0", f"vsweep_ds rail sweep_d dc {VDS_V:g}"]
    operating_point = f"@n.xm1.{primitive}"
    drawn = f"L = {l_um:g} um, W = {w_um:g} um, {fingers} finger{'s' if fingers > 1 else ''}"
    lines = [
        f"* {device} look-up check at {corner}, {drawn}",
        *kit.model_lines(kit.corner(corner)),
        "",
        "* bias",
        *bias,
        "",
        f"XM1 d g rail rail {instance}",
        f"XM2 sweep_d sweep_g rail rail {instance}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"let id_a_per_um = {operating_point}[ids] / {w_um:g}",
        f"let gm_id = {operating_point}[gm] / {operating_point}[ids]",
        "print id_a_per_um gm_id",
        "",
        "* VGS at the looked-up current",
        f"dc vsweep 0 {SWEEP_STOP_V:g} {SWEEP_STEP_V:g}",
        "let drain_a = abs(i(vsweep_ds))",
        "let gate_v = abs(v(sweep_g) - v(rail))",
        f"meas dc vgs_v find gate_v when drain_a = {drain_a:.6e}",
        "print vgs_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(text, name):
    run = ngspice.run(text, name=name, folder=RUN_ROOT / name, expect=FIGURES)
    return {figure: run[figure] for figure in FIGURES}


# look-up against a direct operating point

@pytest.mark.parametrize("device, corner, l_um, gm_id, w_um, fingers", cases())
def test_lookup_matches_operating_point(device, corner, l_um, gm_id, w_um, fingers):
    point = lookup(device, corner, l_um, gm_id, finger_um=w_um / fingers)
    looked_up = {"id_a_per_um": point.id_a_per_um, "vgs_v": point.vgs_v, "gm_id": gm_id}
    name = f"{device}_{corner}_l{l_um:g}_gmid{gm_id:g}_w{w_um:g}x{fingers}"
    simulated = simulate(deck(device, corner, l_um, w_um, fingers, point), name)

    found = deviations(looked_up, simulated)
    print(
        f"{device} {corner} L={l_um:g} W={w_um:g}x{fingers} gm/ID={gm_id:g}: "
        f"ID/W {point.id_a_per_um:.4g} vs {simulated['id_a_per_um']:.4g} A/um ({found['id_a_per_um']:+.2%}), "
        f"VGS {point.vgs_v:.4f} vs {simulated['vgs_v']:.4f} V "
        f"({1e3 * (simulated['vgs_v'] - point.vgs_v):+.1f} mV, {found['vgs_v']:+.2%}), "
        f"gm/ID {simulated['gm_id']:.3f} /V ({found['gm_id']:+.2%})"
    )
    check(looked_up, simulated)


def test_every_listed_miss_is_a_case():
    assert set(MISSES) <= {case.id for case in cases()}


# the comparison itself

LOOKED_UP = {"id_a_per_um": 1e-7, "vgs_v": 0.7, "gm_id": 12.0}


def scaled(figure, factor):
    return {name: value * (factor if name == figure else 1.0) for name, value in LOOKED_UP.items()}


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("factor", [1.0499, 0.9501])
def test_just_inside_5_percent_passes(figure, factor):
    check(LOOKED_UP, scaled(figure, factor))


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("factor", [1.0501, 0.9499])
def test_just_past_5_percent_fails(figure, factor):
    with pytest.raises(AssertionError, match=f"{figure} deviates"):
        check(LOOKED_UP, scaled(figure, factor))


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_figure_fails(value):
    with pytest.raises(AssertionError, match="gm_id deviates"):
        check(LOOKED_UP, dict(LOOKED_UP, gm_id=value))


@pytest.mark.parametrize(
    "found",
    [
        {"id_a_per_um": 0.01, "vgs_v": -0.03, "gm_id": 0.02},
        {"gm_id": 0.02, "vgs_v": -0.03, "id_a_per_um": 0.01},
    ],
)
def test_worst_is_the_largest_deviation_in_either_order(found):
    assert worst(found) == ("vgs_v", -0.03)


@pytest.mark.parametrize(
    "found, expected",
    [
        ({"id_a_per_um": 0.04, "vgs_v": -0.06}, ("vgs_v", -0.06)),
        ({"id_a_per_um": -0.06, "vgs_v": 0.04}, ("id_a_per_um", -0.06)),
        ({"id_a_per_um": 0.2, "vgs_v": math.nan}, "vgs_v"),
        ({"id_a_per_um": math.nan, "vgs_v": 0.2}, "id_a_per_um"),
    ],
)
def test_worst_with_unequal_values_swapped(found, expected):
    name, value = worst(found)
    if isinstance(expected, tuple):
        assert (name, value) == expected
    else:
        assert name == expected and math.isnan(value)


# ngspice output that must fail

def echo_deck(*lines):
    return "\n".join(["* figures echoed without a device", "vdummy a 0 1", "rdummy a 0 1k", ".control", "op",
                      *lines, ".endc", ".end"]) + "\n"


def test_missing_figure_fails():
    text = echo_deck("echo id_a_per_um = 1e-7", "echo gm_id = 12")
    with pytest.raises(ngspice.SimulationError, match="printed no vgs_v"):
        simulate(text, "missing_figure")


def test_garbled_figure_fails():
    text = echo_deck("echo id_a_per_um = 1e-7", "echo vgs_v = 0.7.1", "echo gm_id = 12")
    with pytest.raises(ngspice.SimulationError, match="garbled figure"):
        simulate(text, "garbled_figure")


def test_current_beyond_the_sweep_fails():
    point = lookup("sg13_hv_nmos", "tt", 4.0, 12.0)
    beyond = dataclasses.replace(point, id_a_per_um=1.0)
    with pytest.raises(ngspice.SimulationError, match="vgs_v"):
        simulate(deck("sg13_hv_nmos", "tt", 4.0, 3.0, 1, beyond), "current_beyond_sweep")
