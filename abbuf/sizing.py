"""Sizes lcdbuf from its specification file, the gm/ID tables and the MOS capacitor C-V table.

The sizing walks the budget's equations in order: the reference, the output devices and their quiescent current,
the bias legs, the summing circuit, the input pairs, and then the loop of settling, phase margin and offset that
fixes the tail current and the Miller capacitors. Every step is logged with its equation, its inputs and where
each came from (a limit, a target, a table point, a design rule or an earlier step), and the sizes it gives. The
result is sizing/lcdbuf.equation.sizes.toml and sizing/lcdbuf.log.md. The signed-off sizes in sizing/lcdbuf.sizes.toml
are never written here, because they change only when a refinement of these sizes signs off.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from abbuf import kit, lookup, netlist, spec
from abbuf.characterise import MOSCAP_CSV

ROOT = kit.ROOT
COMMAND = "python -m abbuf.sizing specs/lcdbuf.toml"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
THERMAL_VOLTAGE_PER_K = 8.617333e-5

# design rules
# Each rule is a choice of the topology that no limit or target fixes, with the reason the log prints.
RULES = {
    "mirror_l_um": (10.0, "every mirror on ref_p takes one gate of the longest fitted length, so it matches "
                          "without a stack"),
    "mirror_gm_id": (10.0, "the ref_p and ref_n mirrors run near gm/ID = 10, where a threshold error moves "
                           "their current least"),
    "reference_k": (8.0, "the beta multiplier's wide device is 8 times the diode, for about 75 mV across the "
                         "triode resistor"),
    "reference_diode_l_um": (4.0, "the ref_n diodes are short enough to stay in weak inversion at 1 um"),
    "reference_diode_gm_id": (19.0, "the ref_n diodes sit in weak inversion, so the multiplier's voltage is "
                                    "n U_T ln K"),
    "triode_w_um": (0.3, "the triode resistor takes the narrowest fitted finger, for the most resistance per area"),
    "top_ratio": (2.0, "each top source carries twice the reference, so a cascode keeps current when the whole "
                       "tail swings into its branch"),
    "casn_ratio": (1.0, "the vcasn leg runs at the reference current"),
    "casp_ratio": (0.67, "the vcasp leg runs below the reference so its long PMOS diode stays short"),
    "class_ab_ratio": (0.83, "each class-AB diode stack runs a little below the reference"),
    "output_share": (0.7, "the output devices take 70% of the supply target, and the bias the rest"),
    "output_l_um": (2.0, "the output devices are short, because they carry 330 uA within the area"),
    "drive_vgs_v": (2.0, "the output device is sized for its current at 2.0 V of gate drive, the top of the "
                         "tables, where the summing circuit can give about 2.4 V"),
    "class_ab_l_um": (2.0, "the floating class-AB pair is short, because its nodes carry the signal"),
    "class_ab_gm_id_p": (20.0, "the PMOS of the floating pair runs in weak inversion"),
    "class_ab_gm_id_n": (26.0, "the NMOS of the floating pair runs deeper in weak inversion, so its V_GS leaves "
                               "room for its cascode"),
    "ab_diode_l_um": (3.0, "the class-AB diodes are a little longer than the devices they copy, for matching"),
    "cascode_p": ((4.0, 17.0), "the PMOS cascodes are 4 um long at gm/ID = 17"),
    "cascode_n": ((2.0, 23.0), "the NMOS cascodes are 2 um long at gm/ID = 23, so V_DSAT stays near 0.13 V"),
    "stack_gm_id": (10.0, "the top-source and sink stacks run near gm/ID = 10 as whole stacks, so their "
                          "drain-end segments need about 0.13 V"),
    "saturation_margin_v": (0.05, "every judged device keeps 50 mV above V_DSAT"),
    "input_l_um": (10.0, "the input pairs take the longest fitted gate, for matching and flicker noise"),
    "input_gm_id_fraction": (0.95, "the input pairs run at 95% of the table's weak-inversion peak of gm/ID"),
    "offset_shares": ({"input": 0.2}, "the input pair takes 20% of the offset variance, and the top sources and "
                      "sinks the rest"),
    "miller_l_um": (10.0, "the Miller capacitors take the longest fitted gate, so the area needs the fewest fingers"),
    "fold_levels_v": ((0.3, 0.35), "fb sits about 0.3 V below VLCD and gb about 0.35 V above VSS, which sets the "
                                   "bias of the Miller capacitors"),
    "stack_area_share": ({"top_source": 0.025, "bottom_sink": 0.05}, "each top-source stack takes 2.5% and each "
                         "sink stack 5% of the area limit, so the matched stacks fill 15% of the box"),
    "direct_miller_c": (1.0, "each direct Miller capacitor equals the gate capacitance of its output device, so its "
                             "local loop gain is half the output device's gm"),
    "direct_miller_v": (0.0, "the direct pair is sized at the bottom of its C-V curve, because its bias crosses "
                             "zero inside the envelope"),
    "startup": ({"startup_chain": (0.3, 10.0, 1), "startup_sense": (2.0, 4.0, 1), "startup_kick": (1.0, 4.0, 1)},
                "the start-up chain is three narrowest diodes of 10 um, which pass a few nA, and MSS is a 2:1 "
                "copy of MRN1, so MSK turns off once the reference runs"),
    "tail_helpers": ({"tail_switch": 1.0, "tail_mirror": 1.0, "tail_bleed": 0.3},
                     "the tail switch and the tail mirror are unit devices of 10 um, and the bleed is the "
                     "narrowest device, a copy of MRN1 that keeps the switch node defined"),
    "settle_step_v": (1.1, "the settling row steps INP by 1.1 V"),
    "settle_band": (0.01, "the settling row's band is 1%"),
    "pm_load_f": (1e-9, "the phase margin is judged into the largest load, 1 nF"),
}


class SizingError(ValueError):
    pass


@dataclass
class Quantity:
    name: str
    value: object
    unit: str = ""
    source: str = ""

    def text(self):
        if isinstance(self.value, float):
            return f"{self.value:.4g} {self.unit}".strip()
        return f"{self.value} {self.unit}".strip()


@dataclass
class Step:
    title: str
    equation: str
    inputs: list = field(default_factory=list)
    results: list = field(default_factory=list)
    note: str = ""


# equations
# Each is a plain function of numbers in SI units, with a unit test against a hand calculation of the budget.

def offset_sigma(pairs):
    """σ of the input offset (V) from (A_VT in V·m, gate area in m², gm_k/gm_in) of each matched pair."""
    total = 0.0
    for a_vt, area, ratio in pairs:
        if area <= 0 or a_vt <= 0 or ratio < 0:
            raise SizingError(f"offset term with A_VT {a_vt}, area {area}, ratio {ratio} is not physical")
        total += 2 * (a_vt / math.sqrt(area) * ratio) ** 2
    return math.sqrt(total)


def translinear_k(s_output, s_floating, s_diode_1, s_diode_2):
    """k of a weak-inversion translinear loop from the W/L of its four devices."""
    return s_output * s_floating / (s_diode_1 * s_diode_2)


def quiescent_current(k_p, k_n, i_sp, i_sn, i_f):
    """I_q = (k_p I_sp² + k_n I_sn²)/I_F, the output current of the weak-inversion class-AB loops."""
    if i_f <= 0:
        raise SizingError("the floating pair's current must be positive")
    return (k_p * i_sp ** 2 + k_n * i_sn ** 2) / i_f


def unity_gain_frequency(gm_in, cc):
    return gm_in / (2 * math.pi * cc)


def settling_time(step_v, i_tail, cc, gm_in, band=0.01):
    """Slewing at I_tail/Cc, then the linear tail ln(1/band)/ω_u, with ω_u = gm_in/Cc."""
    return step_v * cc / i_tail + math.log(1 / band) * cc / gm_in


def equivalent_pole(f_u, pm_deg):
    """The single non-dominant pole that leaves pm_deg at f_u."""
    return f_u / math.tan(math.radians(90 - pm_deg))


def phase_margin(f_u, poles=(), zeros=(), pairs=(), doublets=()):
    """90° less the lag at f_u of real poles, pole pairs (f_n, ζ) and doublets (pole, zero), plus the zeros' lead."""
    lag = sum(math.degrees(math.atan(f_u / pole)) for pole in poles)
    lag -= sum(math.degrees(math.atan(f_u / zero)) for zero in zeros)
    for f_n, zeta in pairs:
        ratio = f_u / f_n
        lag += math.degrees(math.atan2(2 * zeta * ratio, 1 - ratio ** 2))
    for pole, zero in doublets:
        lag += math.degrees(math.atan(f_u / pole) - math.atan(f_u / zero))
    return 90 - lag


def output_impedance(omega, gm_c, cc, c_x, c_m, gm_out, c_load):
    """OUT's voltage for a unit current into the cascode sources, from the three nodes solved exactly.

    The nodes are the cascode sources (fb and gb together, conductance gm_c, Cc to OUT), the output gates (xb and
    yb together, C_x to ground and the direct pair C_m to OUT) and OUT (gm_out from the gates, C_L to ground).
    """
    s = 1j * omega
    matrix = np.array([[gm_c + s * cc, 0, -s * cc],
                       [-gm_c, s * (c_x + c_m), -s * c_m],
                       [-s * cc, gm_out - s * c_m, s * (c_load + cc + c_m)]])
    return np.linalg.solve(matrix, np.array([1, 0, 0]))[2]


def branch_factor(omega, gm_n, gm_p, omega_mirror, omega_fold):
    """Share of the input current that reaches the cascode sources: half direct, half through the bottom mirror.

    The NMOS pair's mirrored half also passes the folding node fa; the PMOS pair feeds ga and gb directly.
    """
    s = 1j * omega
    mirror = 1 / (1 + s / omega_mirror)
    fold = 1 / (1 + s / omega_fold)
    return (gm_n * 0.5 * (1 + fold * mirror) + gm_p * 0.5 * (1 + mirror)) / (gm_n + gm_p)


def loop_margin(gm_n, gm_p, cc, gm_c, c_x, c_m, gm_out, c_load, omega_mirror, omega_fold):
    """Phase margin (deg) and unity-gain frequency (Hz) of T = gm_in · Z3 · B at its 0 dB crossing."""
    gm_in = gm_n + gm_p

    def loop(omega):
        return -gm_in * output_impedance(omega, gm_c, cc, c_x, c_m, gm_out, c_load) * \
            branch_factor(omega, gm_n, gm_p, omega_mirror, omega_fold)

    low, high = gm_in / cc / 100, gm_in / cc * 100
    if abs(loop(low)) < 1 or abs(loop(high)) > 1:
        raise SizingError("the loop gain has no 0 dB crossing within two decades of gm_in/Cc")
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    omega = math.sqrt(low * high)
    return 180 + math.degrees(np.angle(loop(omega))), omega / (2 * math.pi)


def extreme(values, largest=True):
    """The key of the largest (or least) value of a mapping."""
    if not values:
        raise SizingError("nothing to pick from")
    pick = max if largest else min
    return pick(values, key=values.get)


def stack_segments(l_um, longest=10.0):
    return max(1, math.ceil(l_um / longest - 1e-9))


# sizing

class Sizing:
    def __init__(self, spec_path, tables=lookup.GMID_DIR, moscap=MOSCAP_CSV):
        self.spec_path = Path(spec_path)
        self.spec = spec.load(self.spec_path)
        self.tables = Path(tables)
        self.moscap = Path(moscap)
        self.steps = []
        self.sizes = {}
        self.corners = kit.corners(self.spec.path.parent / self._limits_name())
        self.check_inputs()

    # inputs

    def _limits_name(self):
        return tomllib.loads(self.spec_path.read_text())["limits"]

    def target(self, name):
        if name not in self.spec.targets:
            raise SizingError(f"{self.spec_path}: key 'targets.{name}' is missing")
        return self.spec.targets[name]

    def limit(self, row, bound):
        if row not in self.spec.rows or bound not in self.spec.rows[row]:
            raise SizingError(f"{self.spec_path}: the limits it names have no {bound} for row {row!r}")
        return float(self.spec.rows[row][bound])

    def check_inputs(self):
        for name in self.spec.devices:
            if name == "rppd":
                continue
            try:
                kit.device(name)
            except kit.KitError as error:
                raise SizingError(f"{self.spec_path}: devices: {error}") from None
        for name in ("iq_typ", "offset_3sigma", "pm", "settle", "output_current"):
            self.target(name)
        if max(self.spec.loads) <= 0:
            raise SizingError(f"{self.spec_path}: loads: no positive load")

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SizingError(f"the limits file has no corner {name!r}")

    def table(self, device, corner, l_um, finger_um=1.0, **at):
        """Look-up of one device at the drawn finger width."""
        finger_um = min(max(finger_um, kit.device(device).min_finger_um), kit.device(device).max_finger_um)
        try:
            if "gm_id" in at:
                return lookup.lookup(device, corner, l_um, at["gm_id"], self.tables, finger_um)
            if "density" in at:
                return lookup.lookup_density(device, corner, l_um, at["density"], self.tables, finger_um)
            return lookup.lookup_vgs(device, corner, l_um, at["vgs"], self.tables, finger_um)
        except lookup.TableError as error:
            raise SizingError(f"the tables cannot reach the target: {error} ({device}, {corner})") from None

    def width(self, device, corner, l_um, current, ng=1, **at):
        """Drawn W for a current at a gm/ID or V_GS; the finger width and the table are solved together."""
        w = current / self.table(device, corner, l_um, 1.0, **at).id_a_per_um
        for _ in range(4):
            w = current / self.table(device, corner, l_um, w / ng, **at).id_a_per_um
        return w

    def device_at(self, device, corner, w_um, l_um, current, ng=1):
        """Table point of a drawn device (stacks as the equivalent 10 um device) at a drain current."""
        finger = w_um / ng
        longest = kit.device(device).max_length_um
        if l_um > longest:
            w_um, l_um = w_um * longest / l_um, longest
        return self.table(device, corner, l_um, finger, density=current / w_um)

    def gm(self, device, corner, w_um, l_um, current, ng=1):
        return self.device_at(device, corner, w_um, l_um, current, ng).gm_id * current

    def mirror_width(self, reference_group, ratio, l_um=None):
        """W of a copy of a reference device carrying ratio times its current, at the copy's own finger width.

        ID/W of the kit's model depends on the finger width, so a copy of another width is solved from the tables
        at the reference device's V_GS rather than scaled by the ratio.
        """
        reference = self.sizes[reference_group]
        device = next(row[1] for row in netlist.TOPOLOGY if row[6] == reference_group)
        l_um = reference["l"] if l_um is None else l_um
        vgs = self.device_at(device, "tt", reference["w"], reference["l"], self.i_ref, reference["ng"]).vgs_v
        longest = kit.device(device).max_length_um
        w = ratio * reference["w"] * l_um / reference["l"]
        for _ in range(6):
            point = self.table(device, "tt", min(l_um, longest), w, vgs=vgs)
            w_eq = ratio * self.i_ref / point.id_a_per_um
            w = w_eq * max(l_um, longest) / longest
        return w

    def gate_capacitance(self, point, w_um):
        return point.gm_id * point.id_a_per_um * w_um / (2 * math.pi * point.ft_hz)

    def moscap_density(self, corner, v_inv):
        try:
            return 1e-15 * 1e12 * lookup.moscap_capacitance(PMOS, corner, v_inv, 0.0, self.moscap)
        except lookup.TableError as error:
            raise SizingError(f"the C-V table cannot serve the Miller capacitor: {error}") from None

    def rule(self, name):
        return RULES[name][0]

    def log(self, title, equation, inputs, results, note=""):
        self.steps.append(Step(title, equation, inputs, results, note))

    def size(self, group, w, l, ng=1):
        narrowest = min(device.min_finger_um for device in kit.devices().values())
        if not w / ng >= narrowest:
            raise SizingError(f"the tables cannot reach the target: {group} would be {w:.3g} um wide in {ng} "
                              f"finger(s), under the narrowest fitted finger of {narrowest:g} um")
        self.sizes[group] = {"w": round(w, 2), "l": round(l, 2), "ng": int(ng)}
        return self.sizes[group]

    # steps

    # each step with the targets it reads, so that an error names them
    STEPS = (("output_devices", ("output_current",)),
             ("supply_split", ("iq_typ",)),
             ("loop", ("iq_typ", "pm", "settle", "offset_3sigma")),
             ("offset", ("offset_3sigma",)),
             ("quiescent_check", ()),
             ("stacks", ()),
             ("faults", ()))

    def run(self):
        for name, keys in self.STEPS:
            try:
                getattr(self, name)()
            except SizingError as error:
                read = ", ".join(f"targets.{key}" for key in keys) or "no target"
                raise SizingError(f"{self.spec_path}: {read}: {error}") from None
        missing = sorted({row[6] for row in netlist.TOPOLOGY} - set(self.sizes))
        if missing:
            raise SizingError(f"no step sized {', '.join(missing)}")
        return self.sizes

    def output_devices(self):
        i_out = self.target("output_current")
        l_um, vgs = self.rule("output_l_um"), self.rule("drive_vgs_v")
        widths = {}
        for group, device in (("output_p", PMOS), ("output_n", NMOS)):
            densities = {c.name: self.table(device, c.name, l_um, vgs=vgs).id_a_per_um for c in self.corners}
            weakest = self.corner(extreme(densities, largest=False))
            point = self.table(device, weakest.name, l_um, vgs=vgs)
            w = i_out / point.id_a_per_um
            ng = max(1, math.ceil(w / kit.device(device).max_finger_um))
            widths[group] = self.size(group, math.ceil(w), l_um, ng)
            self.log(f"{group}: drive of the panel-edge current",
                     "W = I_out / (I_D/W at V_GS = drive, weakest corner), |V_DS| = 1 V as in the table",
                     [Quantity("I_out", i_out * 1e6, "uA", "target output_current"),
                      Quantity("V_GS", vgs, "V", "rule drive_vgs_v"),
                      Quantity("L", l_um, "um", "rule output_l_um"),
                      Quantity("weakest corner", weakest.name, "", "table, least I_D/W over the corners"),
                      Quantity("I_D/W", point.id_a_per_um * 1e6, "uA/um", f"table {device} {weakest.name}")],
                     [Quantity("W", self.sizes[group]["w"], "um"), Quantity("ng", ng)],
                     RULES["drive_vgs_v"][1])
        return widths

    def supply_split(self):
        iq_target = self.target("iq_typ")
        share = self.rule("output_share")
        self.i_q = share * iq_target
        self.log("quiescent current of the output devices",
                 "I_q = share × I_supply target",
                 [Quantity("I_supply target", iq_target * 1e6, "uA", "target iq_typ"),
                  Quantity("share", share, "", "rule output_share")],
                 [Quantity("I_q", self.i_q * 1e9, "nA")], RULES["output_share"][1])

    def bias_ratio_sum(self, tail_ratio):
        return (2 + self.rule("casn_ratio") + self.rule("casp_ratio") + 2 * self.rule("class_ab_ratio")
                + 2 * self.rule("top_ratio") + tail_ratio)

    def reference(self, tail_ratio=0.4):
        iq_target = self.target("iq_typ")
        ratios = self.bias_ratio_sum(tail_ratio)
        self.i_ref = (iq_target - self.i_q) / ratios
        length, gm_id = self.rule("mirror_l_um"), self.rule("mirror_gm_id")
        mirror = self.table(PMOS, "tt", length, gm_id=gm_id)
        w_mirror = self.i_ref / mirror.id_a_per_um
        self.size("ref_mirror", w_mirror, length)

        diode_l, diode_gm_id, k = self.rule("reference_diode_l_um"), self.rule("reference_diode_gm_id"), self.rule("reference_k")
        diode = self.table(NMOS, "tt", diode_l, gm_id=diode_gm_id)
        w_diode = self.i_ref / diode.id_a_per_um
        self.size("ref_diode", w_diode, diode_l)
        self.size("ref_wide", k * self.sizes["ref_diode"]["w"], diode_l)

        # triode length for I_ref at tt: the channel conductance scales as W/L, so L follows directly
        w_triode = self.rule("triode_w_um")
        self.size("ref_triode", w_triode, 10.0)
        v_diode, v_wide, per_um = self.multiplier_terms("tt", self.i_ref)
        conductance = self.i_ref / (v_diode - v_wide)
        self.size("ref_triode", w_triode, round(w_triode * 10.0 * per_um / conductance))
        self.reference_currents = {corner.name: self.reference_current(corner.name) for corner in self.corners}

        self.log("reference current target",
                 "I_ref = (I_supply target − I_q) / Σ mirror ratios, Σ = 2 (core) + casn + casp + 2 class-AB + 2 top + tail",
                 [Quantity("I_supply target", iq_target * 1e6, "uA", "target iq_typ"),
                  Quantity("I_q", self.i_q * 1e9, "nA", "earlier step"),
                  Quantity("Σ ratios", ratios, "", "rules top_ratio, casn_ratio, casp_ratio, class_ab_ratio; tail ratio of the loop step")],
                 [Quantity("I_ref", self.i_ref * 1e9, "nA")])
        self.log("ref_mirror, ref_diode, ref_wide: reference devices",
                 "W = I_ref / (I_D/W at the chosen gm/ID); W_wide = K W_diode",
                 [Quantity("I_ref", self.i_ref * 1e9, "nA", "earlier step"),
                  Quantity("PMOS mirror gm/ID", gm_id, "1/V", "rule mirror_gm_id"),
                  Quantity("PMOS I_D/W", mirror.id_a_per_um * 1e9, "nA/um", f"table {PMOS} tt, L = {length:g} um"),
                  Quantity("NMOS diode gm/ID", diode_gm_id, "1/V", "rule reference_diode_gm_id"),
                  Quantity("NMOS I_D/W", diode.id_a_per_um * 1e9, "nA/um", f"table {NMOS} tt, L = {diode_l:g} um"),
                  Quantity("K", k, "", "rule reference_k")],
                 [Quantity("ref_mirror W/L", f"{self.sizes['ref_mirror']['w']:g}/{length:g}", "um"),
                  Quantity("ref_diode W/L", f"{self.sizes['ref_diode']['w']:g}/{diode_l:g}", "um"),
                  Quantity("ref_wide W/L", f"{self.sizes['ref_wide']['w']:g}/{diode_l:g}", "um")])
        self.log("ref_triode: the beta multiplier's resistor",
                 "I_ref = (V_GS(MRN1) − V_GS(MRN2)) · g_ch(MRR), g_ch = n · gm_sat at V_GS = V_GS(MRD) + V_GS(MRN1), "
                 "n = 1/(U_T · peak gm/ID); L solved at tt",
                 [Quantity("I_ref", self.i_ref * 1e9, "nA", "earlier step"),
                  Quantity("W", w_triode, "um", "rule triode_w_um")],
                 [Quantity("L", self.sizes["ref_triode"]["l"], "um"),
                  Quantity("I_ref by corner", ", ".join(f"{name} {value * 1e9:.1f} nA"
                                                        for name, value in self.reference_currents.items()))],
                 "The same equation, solved for the current with the sizes fixed, gives the reference at every corner.")

    def slope_factor(self, device, corner):
        path, curves = lookup.load_curves(device, corner, self.tables)
        peak = max(float(curve.gm_id.max()) for curve in curves)
        return 1 / (THERMAL_VOLTAGE_PER_K * (self.corner(corner).temp_c + 273.15) * peak)

    def multiplier_terms(self, corner, current):
        """V_GS of the diode and of the wide device, and the triode's channel conductance per um of W at L = 10 um."""
        diode, wide = self.sizes["ref_diode"], self.sizes["ref_wide"]
        v_diode = self.device_at(NMOS, corner, diode["w"], diode["l"], current, diode["ng"]).vgs_v
        v_wide = self.device_at(NMOS, corner, wide["w"], wide["l"], current, wide["ng"]).vgs_v
        triode = self.sizes["ref_triode"]
        saturated = self.table(NMOS, corner, 10.0, triode["w"] / triode["ng"], vgs=2 * v_diode)
        per_um = self.slope_factor(NMOS, corner) * saturated.gm_id * saturated.id_a_per_um
        return v_diode, v_wide, per_um

    def reference_current(self, corner):
        """Solves the beta multiplier for its current with the present reference sizes."""
        triode = self.sizes["ref_triode"]
        w_eq = triode["w"] * 10.0 / triode["l"]

        def mismatch(current):
            v_diode, v_wide, per_um = self.multiplier_terms(corner, current)
            return (v_diode - v_wide) * per_um * w_eq - current

        # the tables hold the diodes from their gm/ID peak upward, so the scan starts where both are tabled
        signs = []
        for current in (3e-9 * 1.25 ** index for index in range(32)):
            try:
                signs.append((current, mismatch(current)))
            except SizingError:
                continue
        crossings = [(a, b) for (a, fa), (b, fb) in zip(signs, signs[1:]) if fa > 0 >= fb]
        if not crossings:
            raise SizingError(f"the beta multiplier has no operating point between 3 nA and 3 uA in the tables at {corner}")
        low, high = crossings[0]
        for _ in range(30):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if mismatch(middle) > 0 else (low, middle)
        return math.sqrt(low * high)

    def fixed_groups(self):
        for group, (w, l, ng) in self.rule("startup").items():
            self.size(group, w, l, ng)
        self.log("startup_chain, startup_sense, startup_kick: start-up",
                 "design rule", [], [Quantity(group, f"{w:g}/{l:g}", "um") for group, (w, l, _) in self.rule("startup").items()],
                 RULES["startup"][1])
        unit = self.sizes["ref_mirror"]
        for group, w in self.rule("tail_helpers").items():
            self.size(group, w if group == "tail_bleed" else unit["w"], self.rule("mirror_l_um"))
        self.log("tail_switch, tail_mirror, tail_bleed: tail helpers",
                 "design rule", [Quantity("ref_mirror W", unit["w"], "um", "earlier step")],
                 [Quantity(group, f"{self.sizes[group]['w']:g}/{self.sizes[group]['l']:g}", "um")
                  for group in self.rule("tail_helpers")], RULES["tail_helpers"][1])

    def bias_legs(self):
        mirror, diode = self.sizes["ref_mirror"], self.sizes["ref_diode"]
        casn, casp = self.rule("casn_ratio"), self.rule("casp_ratio")
        self.size("casn_source", self.mirror_width("ref_mirror", casn), mirror["l"])
        self.size("casp_source", self.mirror_width("ref_diode", casp), diode["l"])
        self.log("casn_source, casp_source: bias-leg mirrors",
                 "W = ratio × W of the reference device it copies, same L",
                 [Quantity("casn ratio", casn, "", "rule casn_ratio"), Quantity("casp ratio", casp, "", "rule casp_ratio")],
                 [Quantity("casn_source W/L", f"{self.sizes['casn_source']['w']:g}/{mirror['l']:g}", "um"),
                  Quantity("casp_source W/L", f"{self.sizes['casp_source']['w']:g}/{diode['l']:g}", "um")])

    def class_ab(self):
        i_ref = self.i_ref
        ratio = self.rule("class_ab_ratio")
        i_s = ratio * i_ref
        i_f = self.rule("top_ratio") * i_ref
        l_ab = self.rule("class_ab_l_um")
        p = self.table(PMOS, "tt", l_ab, gm_id=self.rule("class_ab_gm_id_p"))
        n = self.table(NMOS, "tt", l_ab, gm_id=self.rule("class_ab_gm_id_n"))
        self.size("class_ab_p", i_f / 2 / p.id_a_per_um, l_ab)
        self.size("class_ab_n", i_f / 2 / n.id_a_per_um, l_ab)
        self.size("class_ab_cascode", self.sizes["class_ab_n"]["w"], l_ab)
        self.size("class_ab_source", self.mirror_width("ref_diode", ratio), self.sizes["ref_diode"]["l"])
        self.size("ab_source_n", self.mirror_width("ref_mirror", ratio), self.sizes["ref_mirror"]["l"])

        # diodes from the loop of gate voltages at tt
        l_d = self.rule("ab_diode_l_um")
        results = []
        for group, device, output, floating in (("ab_diode_p", PMOS, "output_p", "class_ab_p"),
                                                ("ab_diode_n", NMOS, "output_n", "class_ab_n")):
            out = self.sizes[output]
            v_out = self.device_at(device, "tt", out["w"], out["l"], self.i_q, out["ng"]).vgs_v
            v_float = self.device_at(device, "tt", self.sizes[floating]["w"], l_ab, i_f / 2).vgs_v
            v_diode = (v_out + v_float) / 2
            self.size(group, self.width(device, "tt", l_d, i_s, vgs=v_diode), l_d)
            results.append(Quantity(f"{group} W/L", f"{self.sizes[group]['w']:g}/{l_d:g}", "um"))
            results.append(Quantity(f"{group} V_GS", v_diode, "V"))

        # the weak-inversion estimate of the same loops, for comparison
        def aspect(group):
            return self.sizes[group]["w"] / self.sizes[group]["l"]

        k_p = translinear_k(aspect("output_p"), aspect("class_ab_p"), aspect("ab_diode_p"), aspect("ab_diode_p"))
        k_n = translinear_k(aspect("output_n"), aspect("class_ab_n"), aspect("ab_diode_n"), aspect("ab_diode_n"))
        weak = quiescent_current(k_p, k_n, i_s, i_s, i_f)
        results.append(Quantity("k_p, k_n", f"{k_p:.1f}, {k_n:.1f}", ""))
        results.append(Quantity("I_q by the weak-inversion loops, k (I_sp² + I_sn²)/I_F", weak * 1e9, "nA"))
        self.log("class-AB pair, sources and diode stacks",
                 "2 V_GS(diode at I_s) = V_GS(output at I_q) + V_GS(floating device at I_F/2), from the tables at tt",
                 [Quantity("I_q", self.i_q * 1e9, "nA", "earlier step"),
                  Quantity("I_s", i_s * 1e9, "nA", "rule class_ab_ratio × I_ref"),
                  Quantity("I_F", i_f * 1e9, "nA", "rule top_ratio × I_ref"),
                  Quantity("floating pair gm/ID", f"{self.rule('class_ab_gm_id_p'):g} (p), {self.rule('class_ab_gm_id_n'):g} (n)",
                           "1/V", "rules class_ab_gm_id_p, class_ab_gm_id_n")],
                 [Quantity("class_ab_p W/L", f"{self.sizes['class_ab_p']['w']:g}/{l_ab:g}", "um"),
                  Quantity("class_ab_n and class_ab_cascode W/L", f"{self.sizes['class_ab_n']['w']:g}/{l_ab:g}", "um"),
                  Quantity("class_ab_source W/L", f"{self.sizes['class_ab_source']['w']:g}/{self.sizes['class_ab_source']['l']:g}", "um"),
                  Quantity("ab_source_n W/L", f"{self.sizes['ab_source_n']['w']:g}/{self.sizes['ab_source_n']['l']:g}", "um")] + results,
                 "The loop of gate voltages holds in moderate inversion, where the weak-inversion k overestimates I_q.")

    def summing_circuit(self):
        mirror = self.sizes["ref_mirror"]
        top = self.rule("top_ratio")
        self.top_aspect = top * mirror["w"] / mirror["l"]
        margin = self.rule("saturation_margin_v")
        for group, device, (l_c, gm_id_c) in (("cascode_p", PMOS, self.rule("cascode_p")),
                                              ("cascode_n", NMOS, self.rule("cascode_n"))):
            point = self.table(device, "tt", l_c, gm_id=gm_id_c)
            self.size(group, top * self.i_ref / point.id_a_per_um, l_c)

        # cascode bias diodes: each folding node midway between its two saturation bounds, at the slow corner
        slow = extreme(self.reference_currents, largest=False)
        i_slow = self.reference_currents[slow]
        thermal = THERMAL_VOLTAGE_PER_K * (self.corner(slow).temp_c + 273.15)
        vlcd = self.spec.vlcd
        scale = i_slow / self.i_ref
        results = []
        for group, device, cascode, source, output, ratio in (
                ("casp_diode", PMOS, "cascode_p", PMOS, "output_p", self.rule("casp_ratio")),
                ("casn_diode", NMOS, "cascode_n", NMOS, "output_n", self.rule("casn_ratio"))):
            c = self.sizes[cascode]
            branch = top * i_slow
            cascode_point = self.device_at(device, slow, c["w"], c["l"], branch)
            v_cascode = cascode_point.vgs_v
            cascode_sat = max(2 / cascode_point.gm_id, 4 * thermal)
            source_point = self.table(source, slow, 10.0, gm_id=self.rule("stack_gm_id"))
            source_sat = max(2 / source_point.gm_id, 4 * thermal)
            out = self.sizes[output]
            v_gate = self.device_at(device, slow, out["w"], out["l"], self.i_q * scale, out["ng"]).vgs_v
            low = source_sat + margin
            high = v_gate - cascode_sat - margin
            if high <= low:
                raise SizingError(f"{group}: the output gate's {v_gate:.3f} V at {slow} leaves no room for the "
                                  f"current source and its cascode")
            needed = v_cascode + (low + high) / 2
            w = self.rule("triode_w_um")
            point = self.table(device, slow, 10.0, w, vgs=needed)
            length = w * 10.0 * point.id_a_per_um / (ratio * i_slow)
            self.size(group, w, max(10.0, round(length)))
            results.append(Quantity(f"{group} W/L", f"{w:g}/{self.sizes[group]['l']:g}", "um"))
            results.append(Quantity(f"{group}: node bounds", f"{low:.3f} V to {high:.3f} V from its rail", ""))
        self.log("cascode_p, cascode_n, casp_diode, casn_diode: cascodes and their bias",
                 "cascode W = I_branch/(I_D/W at its gm/ID); the folding node sits midway between V_DSAT(source) + "
                 "margin and V_GS(output device) − V_DSAT(cascode) − margin from its rail, so V_GS(diode) = "
                 "V_GS(cascode) + that level; V_DSAT = max(2/(gm/ID), 4 U_T); at the corner of least reference current",
                 [Quantity("corner", slow, "", "reference step, least I_ref"),
                  Quantity("I_ref there", i_slow * 1e9, "nA", "reference step"),
                  Quantity("cascode L, gm/ID", f"{self.rule('cascode_p')[0]:g} um, {self.rule('cascode_p')[1]:g} (p); "
                           f"{self.rule('cascode_n')[0]:g} um, {self.rule('cascode_n')[1]:g} (n)", "", "rules cascode_p, cascode_n"),
                  Quantity("source gm/ID", self.rule("stack_gm_id"), "1/V", "rule stack_gm_id"),
                  Quantity("margin", margin, "V", "rule saturation_margin_v")],
                 [Quantity("cascode_p W/L", f"{self.sizes['cascode_p']['w']:g}/{self.sizes['cascode_p']['l']:g}", "um"),
                  Quantity("cascode_n W/L", f"{self.sizes['cascode_n']['w']:g}/{self.sizes['cascode_n']['l']:g}", "um")] + results)

    def input_pair(self, tail_ratio, corner="tt"):
        """gm_in of the PMOS pair (1.1 V) and of the NMOS pair (2.2 V) at a corner."""
        i_half = tail_ratio * self.reference_currents[corner] / 2
        gms = {}
        for group, device in (("input_p", PMOS), ("input_n", NMOS)):
            size = self.sizes[group]
            gms[group] = self.gm(device, corner, size["w"], size["l"], i_half)
        return gms

    def size_input_pairs(self, tail_ratio):
        length = self.rule("input_l_um")
        fraction = self.rule("input_gm_id_fraction")
        i_half = tail_ratio * self.i_ref / 2
        for group, device in (("input_p", PMOS), ("input_n", NMOS)):
            path, curves = lookup.load_curves(device, "tt", self.tables)
            peak = max(float(curve.gm_id.max()) for curve in curves if curve.l_um == length)
            point = self.table(device, "tt", length, gm_id=fraction * peak)
            w_weak = i_half / point.id_a_per_um
            sigma = self.target("offset_3sigma") / 3
            share = self.rule("offset_shares")["input"]
            area = (kit.device(device).a_vt_mv_um * 1e-3 / (sigma * math.sqrt(share / 2))) ** 2
            w = max(w_weak, area / length)
            ng = max(1, math.ceil(w / kit.device(device).max_finger_um))
            self.size(group, math.ceil(w), length, ng)

    def size_stacks(self):
        """The matched stacks at their area share and gm/ID; their offset share then sets the input gm."""
        area_limit = self.limit("area", "max")
        shares = self.rule("stack_area_share")
        top_current = self.rule("top_ratio") * self.i_ref
        sink_point = self.table(NMOS, "tt", 10.0, gm_id=self.rule("stack_gm_id"))
        sink_aspect = top_current / sink_point.id_a_per_um / 10.0
        for group, aspect in (("top_source", self.top_aspect), ("bottom_sink", sink_aspect)):
            area = shares[group] * area_limit
            length = 10.0 * max(1, round(math.sqrt(area / aspect) / 10.0))
            width = aspect * length
            if group == "top_source":
                width = self.mirror_width("ref_mirror", self.rule("top_ratio"), length)
            self.size(group, round(width, 1), length)

    def offset_terms(self, tail_ratio):
        """(A_VT, area, gm_k/gm_in) of the input pair, top sources and sinks at tt with the PMOS pair conducting."""
        gm_in = self.input_pair(tail_ratio, "tt")["input_p"]
        top_current = self.rule("top_ratio") * self.i_ref
        top, sink, pair = self.sizes["top_source"], self.sizes["bottom_sink"], self.sizes["input_p"]
        gm_top = self.gm(PMOS, "tt", top["w"], top["l"], top_current, top["ng"])
        gm_sink = self.gm(NMOS, "tt", sink["w"], sink["l"], top_current + tail_ratio * self.i_ref / 2, sink["ng"])
        a_p, a_n = kit.device(PMOS).a_vt_mv_um * 1e-9, kit.device(NMOS).a_vt_mv_um * 1e-9
        return [(a_p, pair["w"] * pair["l"] * 1e-12, 1.0),
                (a_p, top["w"] * top["l"] * 1e-12, gm_top / gm_in),
                (a_n, sink["w"] * sink["l"] * 1e-12, gm_sink / gm_in)]

    def tail_for_offset(self, tail_ratio):
        """Tail ratio whose input gm holds σ at the target with the stacks as sized (gm/ID of the pair is kept)."""
        sigma = self.target("offset_3sigma") / 3
        for _ in range(30):
            terms = self.offset_terms(tail_ratio)
            (a_in, area_in, _), rest = terms[0], terms[1:]
            room = sigma ** 2 - 2 * (a_in / math.sqrt(area_in)) ** 2
            if room <= 0:
                raise SizingError("the input pair alone takes the whole offset target")
            spent = sum(2 * (a / math.sqrt(area) * ratio) ** 2 for a, area, ratio in rest)
            scale = math.sqrt(spent / room)
            if abs(scale - 1) < 1e-4:
                return tail_ratio
            tail_ratio *= scale
        raise SizingError("the tail for the offset target did not converge in 30 steps")

    def capacitor(self, group, corner, v_inv):
        size = self.sizes[group]
        v_inv = min(max(v_inv, -2.5), 2.5)
        return size["w"] * size["l"] * self.moscap_density(corner, v_inv) * 1e-12

    def node_levels(self, corner, level, i_out):
        """Gate and folding-node levels that set the MOS capacitors' bias."""
        vlcd = self.spec.vlcd
        out_p, out_n = self.sizes["output_p"], self.sizes["output_n"]
        source = max(i_out, 0.0) + self.i_q * self.reference_currents[corner] / self.i_ref
        sink = max(-i_out, 0.0) + self.i_q * self.reference_currents[corner] / self.i_ref
        xb = vlcd - self.device_at(PMOS, corner, out_p["w"], out_p["l"], source, out_p["ng"]).vgs_v
        yb = self.device_at(NMOS, corner, out_n["w"], out_n["l"], sink, out_n["ng"]).vgs_v
        fold, gate_n = self.rule("fold_levels_v")
        return {"xb": xb, "yb": yb, "fb": vlcd - fold, "gb": gate_n}

    def loop_terms(self, tail_ratio, corner, level, c_load, i_out=0.0):
        """The inputs of loop_margin at one corner, level, load and output current (sourced positive)."""
        gms = self.input_pair(tail_ratio, corner)
        nmos_conducts = level > self.spec.vlcd / 2
        gm_n, gm_p = (gms["input_n"], 1e-15) if nmos_conducts else (1e-15, gms["input_p"])
        nodes = self.node_levels(corner, level, i_out)
        cc = (self.capacitor("miller_cap", corner, -(nodes["fb"] - level))
              + self.capacitor("miller_cap", corner, nodes["gb"] - level))
        c_m = (self.capacitor("direct_miller_p", corner, level - nodes["xb"])
               + self.capacitor("direct_miller_n", corner, level - nodes["yb"]))
        scale = self.reference_currents[corner] / self.i_ref
        gm_out, c_x = 0.0, 0.0
        for group, device, current in (("output_p", PMOS, self.i_q * scale + max(i_out, 0.0)),
                                       ("output_n", NMOS, self.i_q * scale + max(-i_out, 0.0))):
            size = self.sizes[group]
            point = self.device_at(device, corner, size["w"], size["l"], current, size["ng"])
            gm_out += point.gm_id * current
            c_x += self.gate_capacitance(point, size["w"])
        top = self.rule("top_ratio") * self.reference_currents[corner]
        n_p, n_n = self.slope_factor(PMOS, corner), self.slope_factor(NMOS, corner)
        cascode_p, cascode_n = self.sizes["cascode_p"], self.sizes["cascode_n"]
        gm_c = (n_p * self.gm(PMOS, corner, cascode_p["w"], cascode_p["l"], top)
                + n_n * self.gm(NMOS, corner, cascode_n["w"], cascode_n["l"], top))
        sink = self.sizes["bottom_sink"]
        sink_point = self.device_at(NMOS, corner, sink["w"], sink["l"], top, sink["ng"])
        gm_sink = sink_point.gm_id * top
        c_stack = (sink["l"] / 10.0) ** 2 * gm_sink / (2 * math.pi * sink_point.ft_hz)
        c_fold = self.capacitor("balance_cap", corner, -(nodes["fb"]))
        omega_fold = n_p * self.gm(PMOS, corner, cascode_p["w"], cascode_p["l"], top) / c_fold
        return dict(gm_n=gm_n, gm_p=gm_p, cc=cc, gm_c=gm_c, c_x=c_x, c_m=c_m, gm_out=gm_out, c_load=c_load,
                    omega_mirror=gm_sink / (2 * c_stack), omega_fold=omega_fold)

    def size_direct_miller(self):
        density = self.moscap_density("tt", self.rule("direct_miller_v"))
        results = []
        for group, output, device in (("direct_miller_p", "output_p", PMOS), ("direct_miller_n", "output_n", NMOS)):
            size = self.sizes[output]
            point = self.device_at(device, "tt", size["w"], size["l"], self.i_q, size["ng"])
            c_gate = self.gate_capacitance(point, size["w"]) * self.rule("direct_miller_c")
            side = math.sqrt(c_gate / (density * 1e-12))
            side = min(max(side, 1.0), kit.device(PMOS).max_length_um)
            self.size(group, round(side, 1), round(side, 1))
            results += [Quantity(f"{output} C_gg at I_q", c_gate * 1e15, "fF"),
                        Quantity(f"{group} W/L", f"{side:.1f}/{side:.1f}", "um")]
        self.log("direct_miller_p, direct_miller_n: direct Miller pair",
                 "C_m = C_gg(output device at I_q) = gm/(2π f_T) · I_q from the table; a square gate of C_m/C'",
                 [Quantity("I_q", self.i_q * 1e9, "nA", "earlier step"),
                  Quantity("C' at the bottom of the C-V curve", density * 1e3, "fF/um2", "C-V table tt")],
                 results, RULES["direct_miller_c"][1])

    def set_miller(self, area_um2):
        length = self.rule("miller_l_um")
        width = area_um2 / length
        ng = max(1, math.ceil(width / kit.device(PMOS).max_finger_um))
        self.size("miller_cap", width, length, ng)
        self.size("balance_cap", width, length, ng)

    def pm_at(self, tail_ratio, corner, level, c_load, i_out=0.0):
        terms = self.loop_terms(tail_ratio, corner, level, c_load, i_out)
        pm, f_u = loop_margin(**terms)
        return pm, f_u, terms

    def settle_at(self, tail_ratio, corner):
        """Settling of the 1.1 V step at a corner, slewing at I_tail/Cc and then the linear tail."""
        step_v, band = self.rule("settle_step_v"), self.rule("settle_band")
        level = min(self.spec.levels)
        nodes = self.node_levels(corner, level, 0.0)
        cc = (self.capacitor("miller_cap", corner, -(nodes["fb"] - level))
              + self.capacitor("miller_cap", corner, nodes["gb"] - level))
        gm_in = self.input_pair(tail_ratio, corner)["input_p"]
        return settling_time(step_v, tail_ratio * self.reference_currents[corner], cc, gm_in, band), cc

    def loop(self):
        pm_target = self.target("pm")
        settle_target = self.target("settle")
        c_load = self.rule("pm_load_f")
        level_high = max(self.spec.levels)
        tail_ratio, area = 0.4, 400.0
        mark = len(self.steps)
        self.reference(tail_ratio)
        currents = {name: value for name, value in self.reference_currents.items() if name in self.cv_corners()}
        cold = extreme(currents, largest=True)
        slow = extreme(currents, largest=False)
        for _ in range(20):
            # only the last pass of the loop stays in the log
            del self.steps[mark:]
            self.reference(tail_ratio)
            self.fixed_groups()
            self.bias_legs()
            self.class_ab()
            self.summing_circuit()
            self.size_input_pairs(tail_ratio)
            self.size_direct_miller()
            self.size_stacks()
            self.set_miller(area)
            tail_offset = self.tail_for_offset(tail_ratio)

            # Miller area for the phase margin target at the corner of most reference current
            low, high = 20.0, 5000.0
            self.set_miller(high)
            if self.pm_at(tail_offset, cold, level_high, c_load)[0] < pm_target:
                raise SizingError(f"no Miller capacitor up to {high:g} um2 reaches the pm target of {pm_target:g} deg")
            for _ in range(50):
                middle = math.sqrt(low * high)
                self.set_miller(middle)
                low, high = (middle, high) if self.pm_at(tail_offset, cold, level_high, c_load)[0] < pm_target else (low, middle)
            area = high
            self.set_miller(area)

            # tail ratio for the settling target at the corner of least reference current
            tail_settle = tail_offset
            for _ in range(40):
                t_now, _ = self.settle_at(tail_settle, slow)
                if abs(t_now - settle_target) < 1e-3 * settle_target:
                    break
                tail_settle *= t_now / settle_target
            else:
                raise SizingError("the tail for the settling target did not converge in 40 steps")
            new_ratio = max(tail_offset, tail_settle)
            if abs(new_ratio - tail_ratio) < 1e-3 * tail_ratio:
                break
            tail_ratio = new_ratio
        else:
            raise SizingError("the loop of offset, phase margin and settling did not converge in 20 passes")
        self.tail_ratio = tail_ratio
        self.binding = "offset" if tail_offset >= tail_settle else "settling"
        mirror = self.sizes["ref_mirror"]
        self.size("tail_source", self.mirror_width("ref_mirror", tail_ratio), mirror["l"])
        width = math.ceil(area / self.rule("miller_l_um"))
        self.set_miller(width * self.rule("miller_l_um"))
        self.size("miller_cap", width, self.rule("miller_l_um"), self.sizes["miller_cap"]["ng"])
        self.size("balance_cap", width, self.rule("miller_l_um"), self.sizes["balance_cap"]["ng"])

        pm_cold, f_u_cold, terms = self.pm_at(tail_ratio, cold, level_high, c_load)
        pm_tt, f_u_tt, _ = self.pm_at(tail_ratio, "tt", 1.65, c_load)
        i_out = self.target("output_current")
        loaded = []
        for current in (i_out, -i_out):
            try:
                loaded.append(f"{self.pm_at(tail_ratio, cold, level_high, c_load, current)[0]:.1f} deg")
            except SizingError as error:
                loaded.append(f"no reading ({error})")
        t_settle, cc_slow = self.settle_at(tail_ratio, slow)
        self.pm_cold = (cold, pm_cold, f_u_cold, level_high)
        self.log("tail_source, miller_cap, balance_cap: settling, phase margin and offset",
                 "T = gm_in · Z3 · B, PM = 180° + ∠T at |T| = 1. Z3 solves the cascode sources (gm_c, Cc to OUT), the "
                 "output gates (C_x, C_m to OUT) and OUT (gm_out, C_L) exactly; B = ½(1 + A_fa A_m) for the NMOS pair "
                 "with the mirror pole gm_sink/(2 C_gate,stack) and the folding pole gm_cas/C(MCB). "
                 "t = ΔV Cc/I_tail + ln(1/band) Cc/gm_in. The tail ratio is the larger of the offset's (σ at target) "
                 "and the settling's (t at target, corner of least reference current); the Miller area gives PM = "
                 "target at the corner of most reference current",
                 [Quantity("pm target", pm_target, "deg", "target pm"),
                  Quantity("settle target", settle_target * 1e6, "us", "target settle"),
                  Quantity("3σ offset target", self.target("offset_3sigma") * 1e3, "mV", "target offset_3sigma"),
                  Quantity("C_L", c_load * 1e9, "nF", "rule pm_load_f"),
                  Quantity("PM corner and level", f"{cold}, {level_high:g} V", "", "reference step, most I_ref among the C-V corners"),
                  Quantity("settling corner", slow, "", "reference step, least I_ref among the C-V corners"),
                  Quantity("node levels", "fb = VLCD − {:g} V, gb = {:g} V".format(*self.rule("fold_levels_v")), "", "rule fold_levels_v"),
                  Quantity("capacitance", "C-V table at the node levels", "", "data/moscap_cv.csv")],
                 [Quantity("tail ratio", tail_ratio, "", f"I_tail/I_ref, set by the {self.binding}"),
                  Quantity("Miller area, each", width * self.rule("miller_l_um"), "um2"),
                  Quantity("Cc (both) at the PM point", terms["cc"] * 1e12, "pF"),
                  Quantity("gm_in/(2π Cc)", f"{unity_gain_frequency(terms['gm_n'] + terms['gm_p'], terms['cc']) / 1e3:.1f} kHz", ""),
                  Quantity("f_u", f"{f_u_cold / 1e3:.1f} kHz at {cold} {level_high:g} V, {f_u_tt / 1e3:.1f} kHz at tt 1.65 V", ""),
                  Quantity("terms at the PM point", f"gm_out {terms['gm_out'] * 1e6:.1f} uS, gm_c {terms['gm_c'] * 1e6:.2f} uS, "
                           f"C_x {terms['c_x'] * 1e15:.0f} fF, C_m {terms['c_m'] * 1e15:.0f} fF, "
                           f"f_m {terms['omega_mirror'] / 2 / math.pi / 1e3:.1f} kHz, f_fa {terms['omega_fold'] / 2 / math.pi / 1e3:.0f} kHz", ""),
                  Quantity("PM", f"{pm_cold:.1f} deg at {cold} {level_high:g} V, {pm_tt:.1f} deg at tt 1.65 V", ""),
                  Quantity(f"PM with {i_out * 1e6:g} uA sourced, sunk", ", ".join(loaded), ""),
                  Quantity("settling", t_settle * 1e6, "us", f"at {slow}, Cc {cc_slow * 1e12:.2f} pF")],
                 "The PM equation was checked against the loopgain bench on the hand cell's schematic "
                 "(studies/lcdbuf/results/pm_equation.txt): it reads 1.8 deg to 3.5 deg high on the clean cell and "
                 "7.8 deg high with the Miller capacitors halved.")

    def cv_corners(self):
        return {key[1] for key in lookup.read_moscap(self.moscap) if key[0] == PMOS}

    def offset(self):
        terms = self.offset_terms(self.tail_ratio)
        sigma = offset_sigma(terms)
        self.sigma = sigma
        gm_in = self.input_pair(self.tail_ratio, "tt")["input_p"]
        top, sink, pair = self.sizes["top_source"], self.sizes["bottom_sink"], self.sizes["input_p"]
        self.log("top_source, bottom_sink, input_p, input_n: offset at 1.1 V, where only the PMOS pair conducts",
                 "σ² = Σ 2 σ_VT,k² (gm_k/gm_in)², σ_VT = A_VT/√(WL), stacks with their whole W·L and the gm of the "
                 "equivalent 10 um device; stack W/L from the mirror ratio (top) or gm/ID (sinks), L from the area share",
                 [Quantity("A_VT", f"{kit.device(NMOS).a_vt_mv_um:g} (NMOS), {kit.device(PMOS).a_vt_mv_um:g} (PMOS)",
                           "mV·um", "kit mismatch file"),
                  Quantity("area limit", self.limit("area", "max"), "um2", "limit area"),
                  Quantity("stack area shares", ", ".join(f"{k} {v:g}" for k, v in self.rule("stack_area_share").items()),
                           "", "rule stack_area_share"),
                  Quantity("input pair share of σ²", self.rule("offset_shares")["input"], "", "rule offset_shares"),
                  Quantity("gm_in", gm_in * 1e6, "uS", "table at the tail of the loop step"),
                  Quantity("gm_top/gm_in, gm_sink/gm_in", f"{terms[1][2]:.2f}, {terms[2][2]:.2f}", "", "table"),
                  Quantity("3σ target", self.target("offset_3sigma") * 1e3, "mV", "target offset_3sigma")],
                 [Quantity("top_source W/L", f"{top['w']:g}/{top['l']:g}", "um"),
                  Quantity("bottom_sink W/L", f"{sink['w']:g}/{sink['l']:g}", "um"),
                  Quantity("input_p W/L", f"{pair['w']:g}/{pair['l']:g}, ng {pair['ng']}", "um"),
                  Quantity("input_n W/L", f"{self.sizes['input_n']['w']:g}/{self.sizes['input_n']['l']:g}, "
                                          f"ng {self.sizes['input_n']['ng']}", "um"),
                  Quantity("σ", sigma * 1e3, "mV"), Quantity("3σ", 3 * sigma * 1e3, "mV")],
                 "An input pair is the wider of its weak-inversion width and its offset share's area.")

    def supply_current(self, corner, i_sp_scale=1.0):
        i_ref = self.reference_currents[corner]
        i_q = self.class_ab_current(corner, i_sp_scale)
        return self.bias_ratio_sum(self.tail_ratio) * i_ref + (i_sp_scale - 1) * self.rule("class_ab_ratio") * i_ref + i_q, i_q

    def class_ab_current(self, corner, i_sp_scale=1.0):
        """I_q from both loops of gate voltages, which share the floating pair's current I_F.

        V_GS(MOP at I_q) + V_GS(MABP at x) = 2 V_GS(MDP at I_sp) and V_GS(MON at I_q) + V_GS(MABN at I_F − x) =
        2 V_GS(MDN at I_sn); x is found where both loops give the same I_q.
        """
        i_ref = self.reference_currents[corner]
        i_sp = i_sp_scale * self.rule("class_ab_ratio") * i_ref
        i_sn = self.rule("class_ab_ratio") * i_ref
        i_f = self.rule("top_ratio") * i_ref

        def output_current(kind, floating_current):
            device, diode, floating, output, i_s = {
                "p": (PMOS, "ab_diode_p", "class_ab_p", "output_p", i_sp),
                "n": (NMOS, "ab_diode_n", "class_ab_n", "output_n", i_sn)}[kind]
            d, f, o = self.sizes[diode], self.sizes[floating], self.sizes[output]
            v_loop = 2 * self.device_at(device, corner, d["w"], d["l"], i_s, d["ng"]).vgs_v
            v_float = self.device_at(device, corner, f["w"], f["l"], floating_current, f["ng"]).vgs_v
            return self.table(device, corner, o["l"], o["w"] / o["ng"], vgs=v_loop - v_float).id_a_per_um * o["w"]

        low, high = 0.02 * i_f, 0.98 * i_f
        for _ in range(60):
            x = (low + high) / 2
            if output_current("p", x) > output_current("n", i_f - x):
                low = x
            else:
                high = x
        return output_current("p", (low + high) / 2)

    def quiescent_check(self):
        supply, i_q = self.supply_current("tt")
        by_corner = {corner.name: self.supply_current(corner.name)[0] for corner in self.corners}
        worst = extreme(by_corner, largest=True)
        self.supply = supply
        limit_typ, limit_all = self.limit("iq_typ", "max"), self.limit("iq", "max")
        self.log("quiescent supply current",
                 "I_supply = Σ ratios × I_ref + I_q, with I_q from both loops of gate voltages, which share I_F",
                 [Quantity("iq_typ limit", limit_typ, "uA", "limit iq_typ"),
                  Quantity("iq limit", limit_all, "uA", "limit iq")],
                 [Quantity("I_q at tt", i_q * 1e9, "nA"), Quantity("I_supply at tt", supply * 1e6, "uA"),
                  Quantity("largest I_supply", f"{by_corner[worst] * 1e6:.3g} uA at {worst}", "")])

    def stacks(self):
        rows = []
        for group, size in sorted(self.sizes.items()):
            segments = stack_segments(size["l"])
            if segments > 1:
                rows.append(Quantity(group, f"{segments} segments of {size['l'] / segments:g} um"))
        self.log("stacks inside the model's range",
                 "segments = ceil(L/10 um), each segment a device of L/segments",
                 [Quantity("fitted L", f"{kit.device(NMOS).min_length_um:g} to {kit.device(NMOS).max_length_um:g} um (NMOS), "
                                       f"{kit.device(PMOS).min_length_um:g} to {kit.device(PMOS).max_length_um:g} um (PMOS)",
                           "", "kit model parameter file")], rows)

    def faults(self):
        supply, _ = self.supply_current("tt")
        doubled, _ = self.supply_current("tt", 2.0)
        cold, pm_cold, f_u, level = self.pm_cold
        area = self.sizes["miller_cap"]["w"] * self.sizes["miller_cap"]["l"]
        self.set_miller(area / 2)
        halved, f_u_half, _ = self.pm_at(self.tail_ratio, cold, level, self.rule("pm_load_f"))
        self.set_miller(area)
        self.predictions = {"class_ab_doubled_ua": doubled * 1e6, "miller_halved_deg": halved}

        # the budget's estimate: one equivalent non-dominant pole that leaves the margin, and twice the f_u
        pole = equivalent_pole(f_u, pm_cold)
        single_pole = phase_margin(2 * f_u, poles=[pole])
        self.log("predicted figures of the planted faults",
                 "class_ab_source doubled: I_s doubles in the loop of gate voltages; miller_cap halved: half the area "
                 "in the PM equation",
                 [Quantity("I_supply at tt", supply * 1e6, "uA", "earlier step"),
                  Quantity("PM", f"{pm_cold:.1f} deg at {f_u / 1e3:.1f} kHz, {cold} {level:g} V", "", "earlier step")],
                 [Quantity("I_supply with class_ab_source doubled", doubled * 1e6, "uA",
                           f"limit iq_typ {self.limit('iq_typ', 'max'):g} uA"),
                  Quantity("PM with miller_cap halved", f"{halved:.1f} deg at {f_u_half / 1e3:.1f} kHz", "",
                           f"limit pm {self.limit('pm', 'min'):g} deg"),
                  Quantity("the same by one equivalent pole", f"{single_pole:.1f} deg at {2 * f_u / 1e3:.1f} kHz, "
                           f"pole at {pole / 1e3:.1f} kHz", "")],
                 "The PM equation read 7.8 deg high with the Miller capacitors halved on the hand cell's schematic.")


# output

def render_sizes(sizes):
    lines = [f"# lcdbuf sizes in um, generated by {COMMAND}; a gate longer than 10 um is drawn as a stack", ""]
    for group, size in sizes.items():
        lines += [f"[{group}]", f"w = {size['w']:g}", f"l = {size['l']:g}", f"ng = {size['ng']}", ""]
    return "\n".join(lines)


def render_log(sizing):
    lines = [f"# lcdbuf sizing log", "", f"Generated by `{COMMAND}` from {sizing.spec_path.name}, the gm/ID tables of "
             f"data/gmid/ and the C-V table data/moscap_cv.csv.", ""]
    for number, step in enumerate(sizing.steps, start=1):
        lines += [f"## {number}. {step.title}", "", f"Equation: {step.equation}", ""]
        if step.inputs:
            lines += ["| input | value | source |", "|---|---|---|"]
            lines += [f"| {q.name} | {q.text()} | {q.source} |" for q in step.inputs]
            lines.append("")
        if step.results:
            lines += ["| result | value |", "|---|---|"]
            lines += [f"| {q.name} | {q.text()}{f' ({q.source})' if q.source else ''} |" for q in step.results]
            lines.append("")
        if step.note:
            lines += [step.note, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.sizing", description="size lcdbuf from its specification")
    parser.add_argument("spec")
    parser.add_argument("--out", type=Path, default=ROOT / "sizing", help="folder for NAME.equation.sizes.toml and NAME.log.md")
    arguments = parser.parse_args(argv)
    try:
        sizing = Sizing(arguments.spec)
        sizes = sizing.run()
        netlist.devices(sizes)
    except (SizingError, spec.SpecError, kit.KitError, netlist.SizesError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    arguments.out.mkdir(parents=True, exist_ok=True)
    name = sizing.spec.cell
    (arguments.out / f"{name}.equation.sizes.toml").write_text(render_sizes(sizes))
    (arguments.out / f"{name}.log.md").write_text(render_log(sizing))
    print(f"wrote {arguments.out / f'{name}.equation.sizes.toml'} and {arguments.out / f'{name}.log.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
