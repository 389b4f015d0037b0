"""The refinement's budget, constraints and choice, and its phase margin against a second simulation."""

import math
import re
from pathlib import Path

import pytest

from abbuf import benches, netlist, ngspice, refine

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "runs" / "refine"
EQUATION = netlist.load_sizes(ROOT / "sizing" / "lcdbuf.equation.sizes.toml")
REFINED = ROOT / "sizing" / "lcdbuf.refined.sizes.toml"


class Analytic(refine.Refinement):
    """A refinement whose figures come from a formula, so that the optimiser's own steps are cheap."""

    def __init__(self, **options):
        super().__init__(ROOT / "specs" / "lcdbuf.toml", **options)
        self.equation = EQUATION
        self.measured = 0

    def measure(self, evaluation):
        self.measured += 1
        area, reference, class_ab, input_l = evaluation.values
        pm = 45 + 15 * area / 540 - 5 * reference
        for point in refine.POINTS:
            evaluation.figures[point.name] = {"pm_deg": pm, "gain_margin_db": -15.0, "t_release_us": 60.0,
                                              "t_panel_us": 95 - 10 * class_ab, "t_settle_us": 650 * area / 540 / reference,
                                              "iq_ua": reference * (1 + 0.3 * class_ab), "gain_vv": 1e6}
        evaluation.figures["offset"] = {"offset_3sigma_mv": 50 / input_l}
        evaluation.area_um2 = 6000 + 10 * area + 100 * input_l ** 2


# budget

def test_evaluation_41_is_never_run():
    refinement = Analytic(max_evaluations=40)
    refinement.run()
    assert refinement.measured == len(refinement.evaluations) <= 40
    with pytest.raises(refine.BudgetSpent):
        for step in range(1, 200):
            refinement.evaluate((300 + 10 * (step % 50), 1.0, 0.6 + 0.005 * step, 10.0))
    assert refinement.measured == len(refinement.evaluations) == 40


def test_a_small_budget_stops_the_optimiser_at_its_count():
    refinement = Analytic(max_evaluations=5)
    refinement.run()
    assert refinement.measured == 5


def test_rounded_sizes_are_evaluated_once():
    refinement = Analytic()
    first = refinement.evaluate((540.0, 1.0, 1.0, 10.0))
    again = refinement.evaluate((540.2, 1.0, 1.0, 10.1))
    assert again is first and refinement.measured == 1


# constraints

@pytest.mark.parametrize("value, met", [(55.01, True), (54.99, False)])
def test_phase_margin_just_past_its_bound(value, met):
    constraint = refine.Constraint("pm_ss_m40", "pm_deg", "min", 55.0, "deg")
    assert (constraint.margin(value) >= 0) is met


@pytest.mark.parametrize("value, met", [(799.9, True), (800.1, False)])
def test_settling_just_past_its_bound(value, met):
    constraint = refine.Constraint("settle", "t_settle_us", "max", 800.0, "us")
    assert (constraint.margin(value) >= 0) is met


@pytest.mark.parametrize("value, met", [(-11.01, True), (-10.99, False)])
def test_gain_margin_just_past_its_bound(value, met):
    constraint = refine.Constraint("gm_ss_m40", "gain_margin_db", "max", -11.0, "dB")
    assert (constraint.margin(value) >= 0) is met


@pytest.mark.parametrize("value, met", [(3163.0, True), (3161.0, False), (-1e6, False)])
def test_open_loop_gain_needs_its_sign_and_size(value, met):
    constraint = refine.Constraint("openloop", "gain_vv", "min", 3162.0, "V/V")
    assert (constraint.margin(value) >= 0) is met


def test_a_refused_figure_misses_by_its_whole_bound():
    constraint = refine.Constraint("pm_ss_m40", "pm_deg", "min", 55.0, "deg")
    assert constraint.margin(None) == refine.REFUSED_MARGIN < 0


def test_a_refused_run_makes_the_evaluation_infeasible():
    evaluation = refine.Evaluation(1, (), {})
    for point in refine.POINTS:
        evaluation.figures[point.name] = {"pm_deg": 70.0, "gain_margin_db": -20.0, "t_release_us": 50.0,
                                          "t_panel_us": 50.0, "t_settle_us": 500.0, "iq_ua": 1.0, "gain_vv": 1e6}
    evaluation.figures["offset"] = {"offset_3sigma_mv": 4.0}
    evaluation.area_um2 = 10000.0
    assert refine.score(evaluation, (1.0, 10000.0)).feasible
    del evaluation.figures["pm_switch"]
    evaluation.refused["pm_switch"] = "timestep too small"
    assert not refine.score(evaluation, (1.0, 10000.0)).feasible


def test_objective_is_current_and_area_against_the_equation_cell():
    evaluation = refine.Evaluation(2, (), {}, figures={"iq_tt": {"iq_ua": 1.1}}, area_um2=9000.0)
    refine.score(evaluation, (1.25, 12000.0))
    assert evaluation.objective == pytest.approx(1.1 / 1.25 + 9000 / 12000)


# choice

def feasible(number, objective):
    evaluation = refine.Evaluation(number, (), {}, objective=objective)
    evaluation.margins = {("settle", "t_settle_us"): 0.1}
    return evaluation


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_is_the_least_objective_in_both_orders(order):
    refinement = Analytic()
    pair = [feasible(1, 1.9), feasible(2, 1.7)]
    refinement.evaluations = [pair[index] for index in order]
    assert refinement.best().number == 2


def test_best_skips_an_infeasible_lower_objective():
    refinement = Analytic()
    missed = feasible(3, 1.0)
    missed.margins[("panel", "t_panel_us")] = -0.01
    refinement.evaluations = [feasible(1, 1.9), missed]
    assert refinement.best().number == 1


def test_no_feasible_evaluation_fails():
    refinement = Analytic()
    missed = feasible(1, 1.0)
    missed.margins[("panel", "t_panel_us")] = -0.01
    refinement.evaluations = [missed]
    with pytest.raises(refine.RefineError, match="none of 1"):
        refinement.best()


# sizes

def test_variables_map_to_sizes_as_by_hand():
    sizes = refine.apply(EQUATION, (600.0, 1.25, 0.5, 5.0))
    assert sizes["miller_cap"] == sizes["balance_cap"] == {"w": 60.0, "l": 10.0, "ng": 6}
    assert sizes["ref_triode"]["l"] == round(EQUATION["ref_triode"]["l"] / 1.25)
    assert sizes["class_ab_source"]["w"] == round(EQUATION["class_ab_source"]["w"] * 0.5, 2)
    assert sizes["input_p"] == {"w": math.ceil(EQUATION["input_p"]["w"] / 2), "l": 5.0, "ng": 1}
    netlist.devices(sizes)


def test_start_values_give_the_equation_sizes_back():
    assert refine.apply(EQUATION, refine.start_values(EQUATION)) == EQUATION


def test_a_sizing_that_differs_from_the_committed_equation_sizes_fails(tmp_path, monkeypatch):
    changed = tmp_path / "lcdbuf.equation.sizes.toml"
    changed.write_text((ROOT / "sizing" / "lcdbuf.equation.sizes.toml").read_text().replace("w = 54", "w = 55"))
    monkeypatch.setattr(refine, "EQUATION_SIZES", changed)
    monkeypatch.setattr(refine, "ROOT", tmp_path)
    with pytest.raises(refine.RefineError, match="differs from the sizing"):
        refine.Refinement(ROOT / "specs" / "lcdbuf.toml").design()


def test_a_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(refine, "ROOT", tmp_path)
    with pytest.raises(refine.RefineError, match="missing"):
        refine.write_log("## Refinement\n", tmp_path / "lcdbuf.log.md")


def test_the_log_section_replaces_an_earlier_one(tmp_path, monkeypatch):
    monkeypatch.setattr(refine, "ROOT", tmp_path)
    log = tmp_path / "lcdbuf.log.md"
    log.write_text("# lcdbuf sizing log\n\n## 1. step\n")
    refine.write_log("## Refinement\n\nfirst\n", log)
    refine.write_log("## Refinement\n\nsecond\n", log)
    assert log.read_text() == "# lcdbuf sizing log\n\n## 1. step\n\n## Refinement\n\nsecond\n"


# committed result

def test_committed_sizes_are_the_chosen_evaluation_s():
    log = (ROOT / "sizing" / "lcdbuf.log.md").read_text()
    chosen = re.search(r"^Evaluation (\d+) meets every constraint", log, re.M)
    assert chosen, "the sizing log has no chosen evaluation"
    assert "generated by python -m abbuf.refine" in REFINED.read_text().splitlines()[0]
    rows = re.findall(r"^\| (\d+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|", log, re.M)
    values = next(tuple(float(v) for v in row[1:]) for row in rows if row[0] == chosen.group(1))
    assert refine.apply(EQUATION, values) == netlist.load_sizes(REFINED)


def test_least_phase_margin_agrees_with_the_broken_loop(tmp_path):
    """The refinement's least phase margin, read from the log, against the loop broken at INN at the same point."""
    log = (ROOT / "sizing" / "lcdbuf.log.md").read_text()
    found = re.search(r"^Least phase margin of the chosen sizes: ([\d.]+) deg at (\w+)\.", log, re.M)
    assert found, "the sizing log gives no least phase margin"
    margin, name = float(found.group(1)), found.group(2)
    point = next(point for point in refine.POINTS if point.name == name)
    cell = tmp_path / "lcdbuf.spice"
    cell.write_text(netlist.render(netlist.load_sizes(REFINED)))
    deck = benches.corner_deck("loopgain", point.corner, dict(point.params), cell, probe_method="inductor")
    broken = ngspice.run(deck, name="loopgain", folder=RUNS / name, expect=("pm_deg",)).figures["pm_deg"]
    assert broken == pytest.approx(margin, abs=1.0)


# planted faults on the chosen sizes

def stub_point(values):
    def simulate(point, cell_file, folder):
        return ({} if values[point.name] is None else {"iq_ua": values[point.name], "pm_deg": values[point.name]}), None
    return simulate


@pytest.mark.parametrize("iq, pm, caught", [(2.01, 49.99, (True, True)), (1.99, 50.01, (False, False)),
                                            (2.01, 50.01, (True, False)), (None, 49.0, (True, True))])
def test_faults_are_judged_against_their_limits(tmp_path, iq, pm, caught):
    refinement = Analytic(run_root=tmp_path, simulate_point=stub_point({"iq_tt": iq, "pm_ss_m40": pm}))
    chosen = refinement.evaluate((540.0, 1.0, 1.0, 10.0))
    results = refine.fault_figures(refinement, chosen)
    assert tuple(result[7] for result in results) == caught
    text = (tmp_path / "faults" / "class_ab_doubled" / "lcdbuf.spice").read_text()
    assert f"w={2 * EQUATION['class_ab_source']['w']:g}u" in text
