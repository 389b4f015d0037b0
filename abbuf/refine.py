"""Refinement of lcdbuf's equation sizes on simulated figures of the schematic.

We move four variables of the equation cell (the Miller area, the reference current, the class-AB current and the
input-pair length) with scipy's COBYQA, which needs no gradient and keeps every variable inside its bounds. Each
evaluation draws the netlist of its sizes and runs the project's benches at the binding points only, its runs
sharing the cores through abbuf.ngspice; the offset comes from the sizing's own equation. The objective spends the
margin over the binding points on quiescent current and area, and the budget is a count of evaluations.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy
import scipy.optimize

from abbuf import benches, kit, layout, netlist, ngspice, sizing, spec

ROOT = kit.ROOT
COMMAND = "python -m abbuf.refine specs/lcdbuf.toml"
MAX_EVALUATIONS = 40
RUN_ROOT = ROOT / "build" / "refine"
EQUATION_SIZES = ROOT / "sizing" / "lcdbuf.equation.sizes.toml"
SIGNED_SIZES = ROOT / "sizing" / "lcdbuf.sizes.toml"
REFINED_SIZES = ROOT / "sizing" / "lcdbuf.refined.sizes.toml"
LOG = ROOT / "sizing" / "lcdbuf.log.md"
SECTION = "## Refinement"
# a figure that the bench refuses makes each of its constraints this far from met, as a fraction of the bound
REFUSED_MARGIN = -1.0
REFUSED_OBJECTIVE = 10.0


class RefineError(RuntimeError):
    pass


class BudgetSpent(RefineError):
    pass


@dataclass(frozen=True)
class Variable:
    name: str
    unit: str
    low: float
    high: float
    about: str


VARIABLES = (
    Variable("miller_area_um2", "um2", 300.0, 800.0, "area of each Miller capacitor and of its balance capacitor"),
    Variable("reference_scale", "", 0.7, 1.4, "reference current against the equation cell's, set by the triode length"),
    Variable("class_ab_scale", "", 0.6, 1.6, "current of both class-AB diode stacks against the equation cell's"),
    Variable("input_l_um", "um", 4.0, 10.0, "gate length of both input pairs, at the equation cell's W/L"),
)


@dataclass(frozen=True)
class Point:
    name: str
    bench: str
    corner: str
    params: tuple

    def label(self):
        return f"{self.bench} {self.corner} " + " ".join(f"{key}={value}" for key, value in self.params)


# binding points: the worst points of the equation cell's schematic runs at every corner, and the tail switch's
# transition near 1.8 V, where both input pairs hand over
POINTS = (
    Point("pm_fs_m40", "loopgain", "fs_m40", (("vin", 1.65), ("cload", "1n"))),
    Point("pm_switch", "loopgain", "ss_m40", (("vin", 1.8), ("cload", "1n"))),
    Point("pm_ss_m40", "loopgain", "ss_m40", (("vin", 2.2), ("cload", "1n"))),
    Point("pm_sourced", "loopgain", "ss_m40", (("vin", 2.2), ("cload", "1n"), ("iload", "2u"))),
    Point("pm_sunk", "loopgain", "ss_m40", (("vin", 2.2), ("cload", "1n"), ("iload", "-2u"))),
    Point("gm_sf_m40", "loopgain", "sf_m40", (("vin", 1.65), ("cload", "100p"), ("iload", "-100u"))),
    Point("gm_ss_m40", "loopgain", "ss_m40", (("vin", 2.2), ("cload", "100p"), ("iload", "-200u"))),
    Point("release_10p", "release", "ff_85", (("vin", 1.1), ("cload", "10p"), ("rail", 0))),
    Point("release_100p", "release", "ff_85", (("vin", 1.1), ("cload", "100p"), ("rail", 0))),
    Point("panel", "panel_switch", "ff_85", (("vin", 1.1), ("cload", "100p"), ("rail", 0))),
    Point("settle", "settle", "ff_85", (("cload", "1n"),)),
    Point("iq_tt", "iq", "tt", (("vin", 2.2),)),
    Point("iq_ss_m40", "iq", "ss_m40", (("vin", 2.2),)),
    Point("openloop", "openloop", "ff_85", (("vin", 1.1),)),
)


@dataclass(frozen=True)
class Constraint:
    point: str
    figure: str
    sense: str
    bound: float
    unit: str

    def margin(self, value):
        """Distance from the bound as a fraction of it, positive when met; None for a refused figure."""
        if value is None:
            return REFUSED_MARGIN
        if self.figure == "gain_vv":
            return math.log10(value / self.bound) if value > 0 else REFUSED_MARGIN
        if self.sense == "min":
            return (value - self.bound) / abs(self.bound)
        return (self.bound - value) / abs(self.bound)


# Each bound keeps a margin inside the specification's limit: 55 deg against 50, 800 us of settling against 1000,
# 6 mV of 3-sigma offset against 11, 90 us against the panel edge's 100 and 10% on the supply current.
CONSTRAINTS = (
    *(Constraint(point.name, "pm_deg", "min", 55.0, "deg") for point in POINTS if point.name.startswith("pm_")),
    Constraint("pm_ss_m40", "gain_margin_db", "max", -11.0, "dB"),
    Constraint("gm_sf_m40", "gain_margin_db", "max", -11.0, "dB"),
    Constraint("gm_ss_m40", "gain_margin_db", "max", -11.0, "dB"),
    Constraint("release_10p", "t_release_us", "max", 1000.0, "us"),
    Constraint("release_100p", "t_release_us", "max", 1000.0, "us"),
    Constraint("panel", "t_panel_us", "max", 90.0, "us"),
    Constraint("settle", "t_settle_us", "max", 800.0, "us"),
    Constraint("iq_tt", "iq_ua", "max", 1.8, "uA"),
    Constraint("iq_ss_m40", "iq_ua", "max", 3.15, "uA"),
    Constraint("openloop", "gain_vv", "min", 3162.0, "V/V"),
    Constraint("offset", "offset_3sigma_mv", "max", 6.0, "mV"),
)


@dataclass
class Evaluation:
    number: int
    values: tuple
    sizes: dict
    figures: dict = field(default_factory=dict)
    refused: dict = field(default_factory=dict)
    area_um2: float = math.nan
    objective: float = math.nan
    margins: dict = field(default_factory=dict)

    @property
    def feasible(self):
        return bool(self.margins) and min(self.margins.values()) >= 0

    def figure(self, point, name):
        return self.figures.get(point, {}).get(name)


# variables and sizes

def start_values(equation):
    """The variables of the equation cell itself."""
    area = equation["miller_cap"]["w"] * equation["miller_cap"]["l"]
    return (area, 1.0, 1.0, equation["input_p"]["l"])


def apply(equation, values):
    """The sizes of one point of the variables, rounded to the grid that the netlist and the layout draw."""
    area, reference_scale, class_ab_scale, input_l = values
    sizes = {group: dict(size) for group, size in equation.items()}
    for group in ("miller_cap", "balance_cap"):
        base = equation[group]
        width = max(1.0, round(area / base["l"]))
        sizes[group] = {"w": width, "l": base["l"], "ng": max(base["ng"], math.ceil(width / 10.0))}
    triode = equation["ref_triode"]
    sizes["ref_triode"] = {"w": triode["w"], "l": float(round(triode["l"] / reference_scale)), "ng": triode["ng"]}
    for group in ("class_ab_source", "ab_source_n"):
        base = equation[group]
        sizes[group] = {"w": max(0.3, round(base["w"] * class_ab_scale, 2)), "l": base["l"], "ng": base["ng"]}
    input_l = round(input_l * 2) / 2
    for group in ("input_p", "input_n"):
        base = equation[group]
        width = math.ceil(base["w"] * input_l / base["l"])
        sizes[group] = {"w": float(width), "l": input_l, "ng": max(1, math.ceil(width / 10.0))}
    return sizes


def key_of(sizes):
    return tuple(sorted((group, size["w"], size["l"], size["ng"]) for group, size in sizes.items()))


def to_unit(values):
    return numpy.array([(value - v.low) / (v.high - v.low) for value, v in zip(values, VARIABLES)])


def from_unit(unit):
    return tuple(v.low + float(min(max(u, 0.0), 1.0)) * (v.high - v.low) for u, v in zip(unit, VARIABLES))


# one evaluation

def offset_3sigma_mv(designed, sizes):
    """3-sigma offset of the sizing's equation at 1.1 V and tt, with the reference solved for these sizes."""
    saved = designed.sizes, designed.reference_currents, designed.i_ref
    try:
        designed.sizes = sizes
        designed.reference_currents = {"tt": designed.reference_current("tt")}
        designed.i_ref = designed.reference_currents["tt"]
        return 3e3 * sizing.offset_sigma(designed.offset_terms(designed.tail_ratio))
    finally:
        designed.sizes, designed.reference_currents, designed.i_ref = saved


def simulate(point, cell_file, folder):
    """The figures of one binding point, or the reason the bench gave none."""
    deck = benches.corner_deck(point.bench, point.corner, dict(point.params), str(cell_file))
    try:
        return ngspice.run(deck, name=point.name, folder=folder).figures, None
    except ngspice.SimulationError as error:
        return {}, str(error)


def score(evaluation, reference):
    """Margins of every constraint, and the objective: supply current and area, each against the equation cell."""
    for constraint in CONSTRAINTS:
        value = evaluation.figure(constraint.point, constraint.figure)
        evaluation.margins[(constraint.point, constraint.figure)] = constraint.margin(value)
    iq = evaluation.figure("iq_tt", "iq_ua")
    if iq is None or reference is None:
        evaluation.objective = REFUSED_OBJECTIVE if iq is None else 2.0
        return evaluation
    iq_ref, area_ref = reference
    evaluation.objective = iq / iq_ref + evaluation.area_um2 / area_ref
    return evaluation


class Refinement:
    def __init__(self, spec_path, jobs=2, run_root=RUN_ROOT, max_evaluations=MAX_EVALUATIONS, simulate_point=simulate):
        self.spec_path = Path(spec_path)
        self.jobs = jobs
        self.run_root = Path(run_root)
        self.max_evaluations = max_evaluations
        self.simulate_point = simulate_point
        self.evaluations = []
        self.cache = {}
        self.reference = None
        self.designed = None

    def design(self):
        """The equation sizes, sized again so that the offset equation has its state; they must match the file."""
        self.designed = sizing.Sizing(self.spec_path)
        self.equation = self.designed.run()
        if EQUATION_SIZES.is_file() and netlist.load_sizes(EQUATION_SIZES) != self.equation:
            raise RefineError(f"{EQUATION_SIZES.relative_to(ROOT)} differs from the sizing of {self.spec_path}; "
                              f"run `python -m abbuf.sizing {self.spec_path}` first")
        return self.equation

    def evaluate(self, values):
        sizes = apply(self.equation, values)
        key = key_of(sizes)
        if key in self.cache:
            return self.cache[key]
        if len(self.evaluations) >= self.max_evaluations:
            raise BudgetSpent(f"the refinement's budget of {self.max_evaluations} evaluations is spent")
        evaluation = Evaluation(len(self.evaluations) + 1, tuple(values), sizes)
        self.evaluations.append(evaluation)
        self.cache[key] = evaluation
        self.measure(evaluation)
        score(evaluation, self.reference)
        if self.reference is None and evaluation.figure("iq_tt", "iq_ua") is not None:
            self.reference = (evaluation.figure("iq_tt", "iq_ua"), evaluation.area_um2)
            score(evaluation, self.reference)
        return evaluation

    def measure(self, evaluation):
        folder = self.run_root / f"evaluation_{evaluation.number:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        cell_file = folder / "lcdbuf.spice"
        cell_file.write_text(netlist.render(evaluation.sizes))
        with ThreadPoolExecutor(self.jobs) as pool:
            results = list(pool.map(lambda point: self.simulate_point(point, cell_file, folder / point.name), POINTS))
        for point, (figures, refusal) in zip(POINTS, results):
            if refusal is None:
                evaluation.figures[point.name] = figures
            else:
                evaluation.refused[point.name] = refusal
        evaluation.figures["offset"] = {"offset_3sigma_mv": offset_3sigma_mv(self.designed, evaluation.sizes)}
        evaluation.area_um2 = layout.plan(netlist.devices(evaluation.sizes)).area_um2

    def run(self):
        """Evaluates the equation cell, then lets COBYQA move the variables until the budget is spent."""
        start = start_values(self.equation)
        self.evaluate(start)

        def objective(unit):
            return self.evaluate(from_unit(unit)).objective

        def constraints(unit):
            evaluation = self.evaluate(from_unit(unit))
            return numpy.array([evaluation.margins[(c.point, c.figure)] for c in CONSTRAINTS])

        try:
            scipy.optimize.minimize(objective, to_unit(start), method="COBYQA",
                                    bounds=scipy.optimize.Bounds(numpy.zeros(len(VARIABLES)), numpy.ones(len(VARIABLES))),
                                    constraints=[scipy.optimize.NonlinearConstraint(constraints, 0.0, numpy.inf)],
                                    options={"maxfev": self.max_evaluations, "initial_tr_radius": 0.25,
                                             "final_tr_radius": 0.02})
        except BudgetSpent:
            pass
        return self.best()

    def best(self):
        feasible = [evaluation for evaluation in self.evaluations if evaluation.feasible]
        if not feasible:
            raise RefineError(f"none of {len(self.evaluations)} evaluations meets every binding point")
        return min(feasible, key=lambda evaluation: (evaluation.objective, evaluation.number))


# planted faults of the sizes: the group and key patched, the factor, and the binding point and row that must fail
FAULTS = (
    ("class_ab_doubled", "class_ab_source", 2.0, "iq_tt", "iq_ua", "max", 2.0, "iq_typ"),
    ("miller_halved", "miller_cap", 0.5, "pm_ss_m40", "pm_deg", "min", 50.0, "pm"),
)


def fault_figures(refinement, chosen):
    """Each planted fault of the sizes on the chosen cell at its binding point, against the specification's limit."""
    results = []
    for name, group, factor, point_name, figure, sense, limit, row in FAULTS:
        sizes = {key: dict(size) for key, size in chosen.sizes.items()}
        sizes[group]["w"] = round(sizes[group]["w"] * factor, 2)
        folder = refinement.run_root / "faults" / name
        folder.mkdir(parents=True, exist_ok=True)
        cell_file = folder / "lcdbuf.spice"
        cell_file.write_text(netlist.render(sizes))
        point = next(point for point in POINTS if point.name == point_name)
        figures, refusal = refinement.simulate_point(point, cell_file, folder / point.name)
        value = figures.get(figure)
        caught = value is None or (value < limit if sense == "min" else value > limit)
        results.append((name, row, point, figure, value, sense, limit, caught, refusal))
    return results


def render_faults(results, chosen):
    lines = ["", "### Planted faults on the chosen sizes", "",
             "Each fault of the sizes was simulated once on the chosen cell at its row's binding point; these runs are "
             "not evaluations, and no constraint reads them.", "",
             "| fault | row | point | chosen cell | with the fault | limit | fails its row |", "|---|---|---|---|---|---|---|"]
    for name, row, point, figure, value, sense, limit, caught, refusal in results:
        text = "refused" if value is None else f"{value:.4g}"
        lines.append(f"| {name} | {row} | {point.label()} | {figure_text(chosen, point.name, figure)} | {text} | "
                     f"{'at least' if sense == 'min' else 'at most'} {limit:g} | {'yes' if caught else 'no'} |")
    return lines


# output

def worst(evaluation, figure, sense):
    """The worst value of a figure over the binding points, with its point's name."""
    found = [(values[figure], name) for name, values in evaluation.figures.items() if figure in values]
    if not found:
        return None
    return min(found) if sense == "min" else max(found)


def render_sizes(sizes):
    lines = [f"# lcdbuf sizes in um, generated by {COMMAND} from the equation sizes; a gate longer than 10 um is "
             f"drawn as a stack", ""]
    for group, size in sizes.items():
        lines += [f"[{group}]", f"w = {size['w']:g}", f"l = {size['l']:g}", f"ng = {size['ng']}", ""]
    return "\n".join(lines)


def describe_values(values):
    return ", ".join(f"{v.name} {value:.4g}" for v, value in zip(VARIABLES, values))


def figure_text(evaluation, point, figure):
    value = evaluation.figure(point, figure)
    if value is None:
        return "refused" if point in evaluation.refused else "-"
    return f"{value:.4g}"


def render_log(refinement, chosen, hand=None, faults=()):
    lines = [SECTION, "",
             f"Generated by `{COMMAND}`. COBYQA (scipy) moved {len(VARIABLES)} variables of the equation cell, and "
             f"every evaluation simulated the schematic at the {len(POINTS)} binding points below; the offset is the "
             f"equation of the sizing step. The budget is {refinement.max_evaluations} evaluations, and "
             f"{len(refinement.evaluations)} were run. The objective is the supply current at tt and 2.2 V plus the "
             f"planned area, each divided by the equation cell's, and every constraint must hold.", "",
             "| variable | unit | low | high | what it sets |", "|---|---|---|---|---|"]
    lines += [f"| {v.name} | {v.unit} | {v.low:g} | {v.high:g} | {v.about} |" for v in VARIABLES]
    lines += ["", "| point | bench, corner and parameters |", "|---|---|"]
    lines += [f"| {point.name} | {point.label()} |" for point in POINTS]
    lines += ["", "| constraint | bound |", "|---|---|"]
    lines += [f"| {c.figure} at {c.point} | {'at least' if c.sense == 'min' else 'at most'} {c.bound:g} {c.unit} |"
              for c in CONSTRAINTS]
    lines += ["", "### Evaluations", ""]
    header = ["#", *[v.name for v in VARIABLES], "iq tt (uA)", "area (um2)", "objective", "least margin", "met"]
    lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for evaluation in refinement.evaluations:
        least = min(evaluation.margins.items(), key=lambda item: item[1])
        lines.append("| " + " | ".join([str(evaluation.number), *[f"{value:.4g}" for value in evaluation.values],
                                        figure_text(evaluation, "iq_tt", "iq_ua"), f"{evaluation.area_um2:.0f}",
                                        f"{evaluation.objective:.4f}", f"{least[1]:+.3f} ({least[0][1]} at {least[0][0]})",
                                        "yes" if evaluation.feasible else "no"]) + " |")
    lines += ["", "### Figures of every evaluation", ""]
    names = [(c.point, c.figure) for c in CONSTRAINTS]
    lines += ["| # | " + " | ".join(f"{figure} {point}" for point, figure in names) + " |", "|---|" + "---|" * len(names)]
    for evaluation in refinement.evaluations:
        lines.append(f"| {evaluation.number} | " + " | ".join(figure_text(evaluation, point, figure)
                                                            for point, figure in names) + " |")
    refused = [(evaluation.number, point, reason) for evaluation in refinement.evaluations
               for point, reason in evaluation.refused.items()]
    if refused:
        lines += ["", "Refused figures, each counted as a constraint missed by its whole bound:", ""]
        lines += [f"- evaluation {number}, {point}: {reason.split(' (log ')[0].split(': ', 1)[-1]}"
                  for number, point, reason in refused]
    lines += ["", "### Chosen sizes", "",
              f"Evaluation {chosen.number} meets every constraint with the least objective ({describe_values(chosen.values)}).", "",
              least_margin_line(chosen), "",
              "| group | equation | refined |", "|---|---|---|"]
    for group, size in chosen.sizes.items():
        base = refinement.equation[group]
        if size != base:
            lines.append(f"| {group} | {size_text(base)} | {size_text(size)} |")
    if faults:
        lines += render_faults(faults, chosen)
    if hand is not None:
        lines += compare_hand(refinement, chosen, hand)
    return "\n".join(lines) + "\n"


def least_margin_line(evaluation):
    value, name = worst(evaluation, "pm_deg", "min")
    return f"Least phase margin of the chosen sizes: {value:.4g} deg at {name}."


def size_text(size):
    return f"{size['w']:g}/{size['l']:g}" + (f", ng {size['ng']}" if size["ng"] > 1 else "")


def compare_hand(refinement, chosen, hand):
    """Where the refined sizes differ from the hand sizes of the first release, with both cells' figures."""
    lines = ["", "### Against the signed-off cell", "",
             f"The signed-off sizes ({SIGNED_SIZES.relative_to(ROOT)}, the hand sizes of the first release) ran at the "
             f"same binding points as one more run, which is not an evaluation of the refinement.", "",
             "| figure | signed-off cell | refined cell |", "|---|---|---|"]
    rows = [("supply current at tt, 2.2 V", lambda e: figure_text(e, "iq_tt", "iq_ua") + " uA"),
            ("supply current at ss_m40, 2.2 V", lambda e: figure_text(e, "iq_ss_m40", "iq_ua") + " uA"),
            ("planned area", lambda e: f"{e.area_um2:.0f} um2"),
            ("least phase margin", lambda e: worst_text(e, "pm_deg", "min", "deg")),
            ("largest gain beyond the crossing", lambda e: worst_text(e, "gain_margin_db", "max", "dB")),
            ("settling at ff_85", lambda e: figure_text(e, "settle", "t_settle_us") + " us"),
            ("panel edge at ff_85", lambda e: figure_text(e, "panel", "t_panel_us") + " us"),
            ("3-sigma offset by the equation", lambda e: figure_text(e, "offset", "offset_3sigma_mv") + " mV")]
    lines += [f"| {name} | {text(hand)} | {text(chosen)} |" for name, text in rows]
    lines += ["", "| group | signed-off | refined |", "|---|---|---|"]
    for group, size in chosen.sizes.items():
        if hand.sizes.get(group) != size:
            lines.append(f"| {group} | {size_text(hand.sizes[group]) if group in hand.sizes else '-'} | {size_text(size)} |")
    return lines


def worst_text(evaluation, figure, sense, unit):
    found = worst(evaluation, figure, sense)
    return "refused" if found is None else f"{found[0]:.4g} {unit} ({found[1]})"


def write_log(text, path=LOG):
    """Puts the refinement section in place of an earlier one at the end of the sizing log."""
    if not path.is_file():
        raise RefineError(f"{path.relative_to(ROOT)} is missing; run the sizing step first")
    body = path.read_text()
    head = body.split(f"\n{SECTION}\n")[0].rstrip("\n")
    path.write_text(head + "\n\n" + text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.refine", description="refine lcdbuf's equation sizes on the schematic")
    parser.add_argument("spec")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=REFINED_SIZES)
    arguments = parser.parse_args(argv)
    refinement = Refinement(arguments.spec, jobs=arguments.jobs)
    try:
        refinement.design()
        chosen = refinement.run()
        hand = None
        if SIGNED_SIZES.is_file():
            hand = Evaluation(0, (), netlist.load_sizes(SIGNED_SIZES))
            refinement.measure(hand)
            score(hand, refinement.reference)
        write_log(render_log(refinement, chosen, hand, fault_figures(refinement, chosen)))
    except (RefineError, sizing.SizingError, spec.SpecError, kit.KitError, netlist.SizesError) as error:
        print(f"refine: {error}", file=sys.stderr)
        return 2
    arguments.out.write_text(render_sizes(chosen.sizes))
    print(f"refine: evaluation {chosen.number} of {len(refinement.evaluations)}, objective {chosen.objective:.4f}; "
          f"wrote {arguments.out} and the refinement section of {LOG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
