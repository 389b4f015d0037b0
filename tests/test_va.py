"""The OpenVAF model of lcdbuf, run in the project's own decks and held to the transistor cell's tt figures.

Each deck is copied into a folder under build/runs/va/ with its cell include pointed at tests/cases/lcdbuf_va.spice,
and the run folder's .spiceinit loads build/va/lcdbuf.osdi after the kit's own models. The transistor figures come
from tests/fixtures/lcdbuf_tt_schematic.csv, which names the signoff run that made them.
"""

import csv
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from abbuf import kit, ngspice

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "va" / "lcdbuf.va"
MODEL_OSDI = ROOT / "build" / "va" / "lcdbuf.osdi"
WRAPPER = ROOT / "tests" / "cases" / "lcdbuf_va.spice"
TRANSISTOR = ROOT / "tests" / "fixtures" / "lcdbuf_tt_schematic.csv"
RUNS = ROOT / "build" / "runs" / "va"
CELL_INCLUDE = ".include ../cells/lcdbuf.spice"
TRANSISTOR_HEADER = ["bench", "vin", "cload", "figure", "value"]

# tolerances, absolute in the figure's unit or relative to the transistor figure
TOLERANCES = {
    "pm_deg": ("absolute", 5.0),
    "ugf_hz": ("relative", 0.20),
    "gain_db": ("absolute", 3.0),
    "t_rise_us": ("relative", 0.25),
    "t_fall_us": ("relative", 0.25),
    "t_settle_us": ("relative", 0.25),
    "iq_ua": ("relative", 0.05),
}

# compared points
POINTS = [
    ("loopgain", {"vin": "1.65", "cload": "1n"}, ["pm_deg", "ugf_hz"]),
    ("loopgain", {"vin": "1.65", "cload": "100p"}, ["pm_deg", "ugf_hz"]),
    ("dcgain", {"vin": "1.65"}, ["gain_db"]),
    ("settle", {"cload": "1n"}, ["t_rise_us", "t_fall_us", "t_settle_us"]),
    ("iq", {"vin": "1.65"}, ["iq_ua"]),
]


class ModelError(Exception):
    pass


# compiling

def compile_model(openvaf="openvaf"):
    """Build build/va/lcdbuf.osdi through va.mk, the same rule the Makefile uses."""
    found = shutil.which(openvaf)
    if found is None:
        raise ModelError(f"openvaf ({openvaf}) is not on PATH, so va/lcdbuf.va can't be compiled (make -f va.mk)")
    done = subprocess.run(["make", "-f", "va.mk", f"OPENVAF={found}", str(MODEL_OSDI.relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not MODEL_OSDI.is_file():
        raise ModelError(f"openvaf did not build {MODEL_OSDI}:\n{done.stdout}{done.stderr}")
    return MODEL_OSDI


# transistor figures

def read_transistor(path=TRANSISTOR):
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated from"):
        raise ModelError(f"{path} does not begin with the line naming its run")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != TRANSISTOR_HEADER:
        raise ModelError(f"{path}: header {rows[0] if rows else None}, expected {TRANSISTOR_HEADER}")
    table = {}
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(TRANSISTOR_HEADER):
            raise ModelError(f"{path}:{number}: {len(row)} fields in {row}")
        bench, vin, cload, figure, value = row
        try:
            table[bench, vin, cload, figure] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {value!r} is not a number") from None
    return table


def transistor_figure(table, bench, params, figure):
    key = (bench, params.get("vin", ""), params.get("cload", ""), figure)
    if key not in table:
        raise ModelError(f"no transistor figure for {key}")
    return table[key]


# running the decks on the model

def derive_deck(deck, params, wrapper_name="lcdbuf_va.spice"):
    """Point the deck's cell include at the wrapper and set the named .param values on its .param line."""
    lines = deck.split("\n")
    includes = [index for index, line in enumerate(lines) if line.strip() == CELL_INCLUDE]
    if len(includes) != 1:
        raise ModelError(f"the deck has {len(includes)} lines '{CELL_INCLUDE}', expected one")
    lines[includes[0]] = f".include {wrapper_name}"

    param_line = next((index for index, line in enumerate(lines) if line.startswith(".param ")), None)
    for name, value in params.items():
        pattern = re.compile(rf"\b{name}=\S+")
        if param_line is None or not pattern.search(lines[param_line]):
            raise ModelError(f"the deck's .param line does not set {name}")
        lines[param_line] = pattern.sub(f"{name}={value}", lines[param_line])
    return "\n".join(lines)


def set_parameter(wrapper, name, value):
    changed, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", wrapper)
    if count != 1:
        raise ModelError(f"the wrapper sets {name} {count} times, expected once")
    return changed


def run_model(folder, bench, params, figures, wrapper=None, osdi=MODEL_OSDI):
    """Run one deck on the model in build/runs/va/FOLDER and return the figures it printed."""
    deck = derive_deck((ROOT / "benches" / f"{bench}.sp").read_text(), params)
    try:
        run = ngspice.run(deck, name=bench, folder=RUNS / folder, expect=figures, init_lines=(f"osdi '{osdi}'",),
                          files={"lcdbuf_va.spice": WRAPPER.read_text() if wrapper is None else wrapper})
    except (ngspice.SimulationError, kit.KitError) as error:
        raise ModelError(f"{bench} on the model failed in {RUNS / folder}: {error}") from None
    return {name: run[name] for name in figures}


# comparison

def deviation(figure, model, transistor):
    kind, _ = TOLERANCES[figure]
    if kind == "absolute":
        return model - transistor
    return (model - transistor) / transistor


def within(figure, model, transistor):
    return abs(deviation(figure, model, transistor)) <= TOLERANCES[figure][1]


def describe(figure, model, transistor):
    kind, tolerance = TOLERANCES[figure]
    shown = deviation(figure, model, transistor)
    if kind == "relative":
        return f"{figure}: model {model:.5g}, transistor {transistor:.5g}, {shown:+.1%} (tolerance {tolerance:.0%})"
    return f"{figure}: model {model:.5g}, transistor {transistor:.5g}, {shown:+.2f} (tolerance {tolerance:g})"


@pytest.fixture(scope="module")
def model():
    return compile_model()


@pytest.fixture(scope="module")
def table():
    return read_transistor()


def point_name(bench, params):
    return "_".join([bench] + [f"{name}_{value}" for name, value in params.items()])


def test_model_holds_the_transistor_figures(model, table):
    rows, failures = [], []
    for bench, params, figures in POINTS:
        measured = run_model(point_name(bench, params), bench, params, figures)
        for figure in figures:
            reference = transistor_figure(table, bench, params, figure)
            rows.append([bench, params.get("vin", ""), params.get("cload", ""), figure, measured[figure], reference,
                         f"{deviation(figure, measured[figure], reference):.4g}", TOLERANCES[figure][0],
                         TOLERANCES[figure][1]])
            if not within(figure, measured[figure], reference):
                failures.append(f"{point_name(bench, params)} {describe(figure, measured[figure], reference)}")

    with open(RUNS / "comparison.csv", "w", newline="") as out:
        out.write("# generated by tests/test_va.py from the model runs in build/runs/va/ and "
                  "tests/fixtures/lcdbuf_tt_schematic.csv\n")
        writer = csv.writer(out)
        writer.writerow(["bench", "vin", "cload", "figure", "model", "transistor", "deviation", "kind", "tolerance"])
        writer.writerows(rows)
    assert not failures, "\n".join(failures)


@pytest.mark.parametrize("figure", sorted(TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_edges(figure, sign):
    kind, tolerance = TOLERANCES[figure]
    reference = 60.0 if figure == "pm_deg" else 250.0
    step = tolerance if kind == "absolute" else tolerance * reference
    assert within(figure, reference + sign * 0.99 * step, reference)
    assert not within(figure, reference + sign * 1.01 * step, reference)


# Each change moves one figure just past its tolerance, so the comparison must fail on it.
PAST = [
    ("pm_1n", "loopgain", {"vin": "1.65", "cload": "1n"}, "pm_deg", "pole2_hz", "26.5e3"),
    ("ugf_1n", "loopgain", {"vin": "1.65", "cload": "1n"}, "ugf_hz", "gbw_hz", "12.3e3"),
    ("gain", "dcgain", {"vin": "1.65"}, "gain_db", "gain_db", "156.5"),
    ("settle_rise", "settle", {"cload": "1n"}, "t_rise_us", "slew_rise_v_per_ms", "4.15"),
    ("settle_fall", "settle", {"cload": "1n"}, "t_settle_us", "slew_fall_v_per_ms", "3.55"),
    ("iq", "iq", {"vin": "1.65"}, "iq_ua", "iq_ua", "1.455"),
]


@pytest.mark.parametrize("name, bench, params, figure, parameter, value", PAST, ids=[case[0] for case in PAST])
def test_changed_model_fails(model, table, name, bench, params, figure, parameter, value):
    wrapper = set_parameter(WRAPPER.read_text(), parameter, value)
    measured = run_model(f"past_{name}", bench, params, [figure], wrapper=wrapper)[figure]
    reference = transistor_figure(table, bench, params, figure)
    shown = describe(figure, measured, reference)
    assert not within(figure, measured, reference), shown
    assert abs(deviation(figure, measured, reference)) < 1.3 * TOLERANCES[figure][1], f"not just past: {shown}"


def test_missing_osdi_fails(model):
    with pytest.raises(ModelError, match="failed"):
        run_model("missing_osdi", "iq", {"vin": "1.65"}, ["iq_ua"], osdi=RUNS / "absent" / "lcdbuf.osdi")


def test_unmeasured_settling_fails(model):
    slow = set_parameter(WRAPPER.read_text(), "slew_fall_v_per_ms", "0.3")
    with pytest.raises(ModelError, match="Error: t_settle_us not measured"):
        run_model("unmeasured_settle", "settle", {"cload": "1n"}, ["t_settle_us"], wrapper=slow)


def test_missing_openvaf_fails():
    with pytest.raises(ModelError, match="openvaf .* is not on PATH"):
        compile_model(openvaf="openvaf-absent")


def test_deck_without_the_cell_include_fails():
    deck = (ROOT / "benches" / "iq.sp").read_text()
    with pytest.raises(ModelError, match="expected one"):
        derive_deck(deck.replace(CELL_INCLUDE, "* no cell"), {"vin": "1.65"})
    with pytest.raises(ModelError, match="does not set cload"):
        derive_deck(deck, {"cload": "1n"})


def test_wrapper_parameter_must_be_set_once():
    with pytest.raises(ModelError, match="0 times"):
        set_parameter(WRAPPER.read_text(), "nokit_gain", "1")


FIXTURE_TEXT = TRANSISTOR.read_text() if TRANSISTOR.is_file() else ""


@pytest.mark.parametrize("damage, message", [
    (None, "is missing"),
    (lambda text: text.split("\n", 1)[1], "naming its run"),
    (lambda text: text.replace("bench,vin,cload,figure,value", "bench,vin,figure,value"), "header"),
    (lambda text: text.replace("iq,1.65,,iq_ua,1.5426", "iq,1.65,,iq_ua,1.54x"), "not a number"),
    (lambda text: text.replace("iq,1.65,,iq_ua,1.5426", "iq,1.65,iq_ua,1.5426"), "fields"),
], ids=["missing", "no_run_line", "header", "value", "fields"])
def test_damaged_transistor_file_fails(tmp_path, damage, message):
    path = tmp_path / "lcdbuf_tt_schematic.csv"
    if damage is not None:
        damaged = damage(FIXTURE_TEXT)
        assert damaged != FIXTURE_TEXT
        path.write_text(damaged)
    with pytest.raises(ModelError, match=message):
        read_transistor(path)


def test_absent_transistor_figure_fails(table):
    with pytest.raises(ModelError, match="no transistor figure"):
        transistor_figure(table, "iq", {"vin": "3.0"}, "iq_ua")
