"""Writes the datasheets of lcdbuf and lcdbias from one signoff run each.

The rows and bounds come from the signoff configuration, the measured points from the run's
spec/values.csv and the verdict, version and sign-off status of each row from its report.json. Each worst
value is held to the worst figure that report.json recorded for its row, so a values file and a report
from different runs can't make one datasheet. Beside it stands the row's worst on the schematic, from the
block's `make schematic` pass, and a miss in either column is marked. A second table gives, corner by corner,
the worst value of every extracted row that signoff simulates at each corner.
"""

import argparse
import json
import math
import sys
from datetime import datetime, timezone
from pathlib import Path

from abbuf import lcd, schematic, spec, worst

NETLISTS = {"layout": "extracted", "schematic": "schematic", "configured": "configured"}
VERDICTS = {
    "PASS": "PASS (signed off)",
    "OPEN": "OPEN (not signed off, every failed item is on the pending list)",
    "PARTIAL": "PARTIAL (not signed off, some checks were left out of the run)",
    "FAIL": "FAIL (not signed off)",
}

PORTS = [
    ("VLCD", "supply", "LCD supply, {supplies}"),
    ("VSS", "supply", "ground, also the substrate"),
    ("INP", "input", "level to copy, tested from {low:g} V to {high:g} V"),
    ("INN", "input", "inverting input, tied to OUT outside the cell"),
    ("OUT", "output", "buffered level, tested into {lightest} to {heaviest}"),
]


BIAS_PORTS = [
    ("VLCD", "supply", "LCD supply, {supplies}"),
    ("VSS", "supply", "ground, also the substrate"),
    ("HALF", "input", "low selects 1/3 bias (V1 = VLCD/3, V2 = 2·VLCD/3), high selects 1/2 bias (V1 = V2 = VLCD/2), a VLCD-level input (low at VSS, high at VLCD). A 1.2 V core-logic high is read as low, so a core signal needs a level shifter."),
    ("V1", "output", "lower level, from the first lcdbuf"),
    ("V2", "output", "upper level, from the second lcdbuf"),
]
DUTIES = range(2, 9)


class ViewError(ValueError):
    pass


# report.json

def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ViewError(f"{path}: file not found") from None
    except json.JSONDecodeError as error:
        raise ViewError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise ViewError(f"{path}: not a signoff report")
    for key in ("verdict", "version"):
        if not report.get(key):
            raise ViewError(f"{path}: no {key}")
    if report["verdict"] not in VERDICTS:
        raise ViewError(f"{path}: verdict {report['verdict']!r} is not one of {', '.join(VERDICTS)}")
    return report


def run_date(path):
    # report.json holds no date, so the run is dated by the time signoff wrote the file
    return datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def signoff_status(report, row):
    name = row.name
    items = {item.get("name"): item for item in report.get("checks", {}).get("spec", {}).get("items", [])}

    def state(item):
        return "open" if "pending" in item else item.get("status", "?")

    if name not in items:
        return "stretch, gates nothing" if row.stretch else "not judged"
    text = state(items[name])
    if f"{name}/schematic" in items:
        text += f" (schematic: {state(items[name + '/schematic'])})"
    return text


def check_same_run(report, name, pick, report_path):
    figures = report.get("figures", {})
    recorded = figures.get(f"spec.{name}", figures.get(f"spec.{name}.schematic"))
    if recorded is None:
        return
    if not math.isclose(recorded, pick.worst.value, rel_tol=1e-6, abs_tol=1e-12):
        raise ViewError(f"row {name}: the values file's worst is {pick.worst.value:.7g} and {report_path} "
                        f"recorded {recorded:.7g}, so the two files are not from one run")


# figures by corner

def corner_rows(config, config_path, root):
    """Rows whose figure comes from a bench that runs at every corner, in the configuration's order."""
    benches, entries = set(), []
    for _, table in worst.config_tables(Path(config_path), Path(root)):
        benches |= {bench.get("name") for bench in table.get("bench", []) if "no_corners" not in bench}
        entries += table.get("spec", [])
    every = set(config.corners)
    return [entry["name"] for entry in entries
            if str(entry.get("figure", "")).split(".")[0] in benches and every <= set(entry.get("corners", every))]


def worst_by_corner(config, values, name):
    row = config.rows[name]
    grouped = {}
    for point in values.points.get(name, []):
        corner = worst.corner_of(point.where)
        if corner not in config.corners:
            raise ViewError(f"row {name}: the point {point.where!r} is at no corner of the configuration")
        grouped.setdefault(corner, []).append(point)
    return {corner: worst.pick(points, row.low, row.high, row.statistic, config.corners).worst.value
            for corner, points in grouped.items()}


def corner_table(config, values, names):
    header = [f"{name} ({config.rows[name].unit})" if config.rows[name].unit else name for name in names]
    table = ["| Corner | " + " | ".join(header) + " |", "|---" * (len(names) + 1) + "|"]
    found = {name: worst_by_corner(config, values, name) for name in names}
    for corner in config.corners:
        cells = [figure(found[name][corner]) if corner in found[name] else "not measured" for name in names]
        table.append(f"| {corner} | " + " | ".join(cells) + " |")
    return table


# datasheet

def figure(value):
    # four digits, but no exponent on an area or a time of ten thousand or more
    if 1e4 <= abs(value) < 1e7:
        return f"{value:.0f}"
    return f"{value:.4g}"


def span(pair):
    if pair is None:
        return "no tt point"
    low, high = pair
    return figure(low) if figure(low) == figure(high) else f"{figure(low)} to {figure(high)}"


def netlist_kinds(netlists):
    rows = {}
    for name, kinds in netlists.items():
        rows.setdefault(" and ".join(sorted(NETLISTS.get(kind, kind) for kind in kinds)), []).append(name)
    if len(rows) == 1:
        return f"the {next(iter(rows))} netlist"
    return ", ".join(f"the {kind} netlist for {', '.join(names)}" for kind, names in sorted(rows.items()))


def listing(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def tested(at, condition):
    found = []
    for conditions in at.values():
        setting = conditions.get(condition, [])
        found += setting if isinstance(setting, list) else [setting]
    if not found:
        raise ViewError(f"no row sets {condition}, so its tested range is unknown")
    return found


def tested_range(at):
    levels = tested(at, "vin")
    return min(levels), max(levels)


def load_range(at):
    loads = sorted(tested(at, "cload"), key=lambda load: spec.value(load, "cload"))
    return tuple(f"{load[:-1]} {load[-1]}F" if load[-1].isalpha() else f"{load} F" for load in (loads[0], loads[-1]))


def worst_cell(pick):
    return figure(pick.worst.value) + " (miss)" * (not pick.met)


def performance_table(config, values, report, values_path, report_path, config_path, schematic_run):
    unknown = sorted(set(values.points) - set(config.rows))
    if unknown:
        raise ViewError(f"{values_path}: rows {', '.join(unknown)} are not in {config_path}")

    table = ["| Row | Quantity | Bound | Unit | Typical (tt) | Schematic worst | Extracted worst | Where | Sign-off |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, row in config.rows.items():
        about = row.about.replace("|", "\\|")
        status = signoff_status(report, row)
        before = "layout only"
        if name in schematic_run.values.points:
            before = worst_cell(worst.pick(schematic_run.values.points[name], row.low, row.high, row.statistic,
                                           config.corners))
        if name not in values.points:
            table.append(f"| {name} | {about} | {row.bound} | {row.unit} | not measured | {before} | not measured |  "
                         f"| {status} |")
            continue
        found = worst.pick(values.points[name], row.low, row.high, row.statistic, config.corners)
        check_same_run(report, name, found, report_path)
        table.append(f"| {name} | {about} | {row.bound} | {row.unit} | {span(found.typical)} | {before} | "
                     f"{worst_cell(found)} | {found.worst.where} | {status} |")
    return table


def run_sentence(config_path, report, report_path, values, schematic_run):
    return (f"The figures below come from one `signoff run` of {config_path} (signoff {report['version']}), "
            f"dated {run_date(report_path)}, on {netlist_kinds(values.netlists)}. Its verdict is "
            f"{VERDICTS[report['verdict']]}."
            + (f" The run left out {', '.join(report['not_run'])}." if report.get("not_run") else "")
            + f" The schematic column comes from {schematic.describe(schematic_run)}.")


def opening(cell, intro, ports, conditions, values_path, report_path, config_path, schematic_run):
    """A datasheet's first lines: where it comes from, the cell, its ports and the Performance heading."""
    return [
        f"<!-- generated by abbuf.views from {values_path}, {report_path} and {schematic_run.path} ({config_path} "
        "for the rows); edit those, not this file -->",
        f"# {cell}",
        "",
        intro,
        "",
        "## Ports",
        "",
        "| Port | Direction | Meaning |",
        "|---|---|---|",
        *(f"| {port} | {direction} | {meaning.format(**conditions)} |" for port, direction, meaning in ports),
        "",
        "## Performance",
        "",
    ]


def read_runs(values_path, report_path, config_path, root, schematic_path):
    """The configuration, the sign-off run's values and report, and the schematic pass, each checked."""
    config = worst.read_config(config_path, root)
    values = worst.read_values(values_path)
    report = read_report(report_path)
    schematic_run = schematic.read(schematic_path, config)
    table = performance_table(config, values, report, values_path, report_path, config_path, schematic_run)
    return config, values, report, schematic_run, table


def datasheet(values_path, report_path, config_path, root, schematic_path):
    config, values, report, schematic_run, table = read_runs(values_path, report_path, config_path, root,
                                                             schematic_path)

    low, high = tested_range(config.at)
    lightest, heaviest = load_range(config.at)
    supplies = " or ".join(f"{vdd:g} V" for vdd in sorted(config.supplies))
    conditions = {"low": low, "high": high, "lightest": lightest, "heaviest": heaviest, "supplies": supplies}
    statistic_rows = [name for name, row in config.rows.items() if row.statistic == "3sigma"]
    by_corner = corner_rows(config, config_path, root)
    left_out = [name for name in config.rows if name not in by_corner]

    intro = ("lcdbuf is a micropower rail-to-rail amplifier on IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos and rppd) that "
             "holds one bias level of a segment-LCD driver against the panel capacitance. It is used as a unity-gain "
             "buffer, with INN tied to OUT outside the cell.")
    lines = [
        *opening("lcdbuf", intro, PORTS, conditions, values_path, report_path, config_path, schematic_run),
        run_sentence(config_path, report, report_path, values, schematic_run),
        "",
        f"The benches hold VLCD at {supplies} and set INP between {low:g} V and {high:g} V, and nothing here "
        f"is claimed outside that range. The worst value is the one nearest its bound over every corner, level and "
        f"load that the row was simulated at, on the schematic and after extraction, and Where names the extracted "
        f"point. A worst value outside its bound is marked (miss), and Sign-off gives signoff's own status of the "
        f"row. A layout figure has no schematic value.",
        "",
        *table,
        "",
    ]
    if statistic_rows:
        lines += [f"For {', '.join(statistic_rows)}, each point gives the mean minus and plus three sigma of its "
                  "mismatch samples. The typical column gives the mean at tt, and the worst column the end of that "
                  "interval nearest the bound.", ""]

    lines += ["## Figures by corner", ""]
    if not by_corner:
        lines += ["No row is simulated at every corner.", ""]
    else:
        lines += [
            "Each cell is the worst value of its row at one corner, over every level and load that the row was "
            "simulated at there, picked as in the performance table (the least value for a min row, the greatest "
            "for a max row). The table holds the rows that are simulated at every corner"
            + (f", so {listing(left_out)} {'has' if len(left_out) == 1 else 'have'} no column." if left_out else ".")
            + " A cell reads not measured where the run gave no value of the row at that corner.",
            "",
            *corner_table(config, values, by_corner),
            "",
        ]
    return "\n".join(lines).rstrip("\n") + "\n"


def ratio_table():
    """The selection ratio at 1/2 and 1/3 bias and at the optimum bias, for N = 2 to 8, from abbuf.lcd."""
    table = ["| N | a at 1/2 bias | ratio | a at 1/3 bias | ratio | optimum a = sqrt(N) + 1 | found numerically "
             "| ratio at the optimum |", "|---|---|---|---|---|---|---|---|"]
    for duty in DUTIES:
        best = lcd.optimum_bias(duty)
        found = lcd.optimum_bias_numeric(duty)
        if not math.isclose(best, found, abs_tol=1e-4):
            raise ViewError(f"N = {duty}: the optimum bias {best:.5f} and the numerical maximum {found:.5f} differ")
        table.append(f"| {duty} | 2 | {lcd.ratio(duty, 2):.4f} | 3 | {lcd.ratio(duty, 3):.4f} | {best:.4f} "
                     f"| {found:.4f} | {lcd.ratio(duty, best):.4f} |")
    return table


def bias_datasheet(values_path, report_path, config_path, root, schematic_path):
    config, values, report, schematic_run, table = read_runs(values_path, report_path, config_path, root,
                                                             schematic_path)
    supplies = " or ".join(f"{vdd:g} V" for vdd in sorted(config.supplies))
    by_corner = corner_rows(config, config_path, root)
    ratio_rows = [name for name in by_corner if name.startswith("ratio_")]
    level_rows = [name for name in by_corner if name not in ratio_rows]
    if not ratio_rows:
        raise ViewError(f"{config_path} has no ratio row at every corner")

    intro = ("lcdbias is the bias generator of a multiplexed segment-LCD driver on IHP SG13G2: a ladder of six equal "
             "rppd units between VLCD and VSS with taps at 1/3, 1/2 and 2/3, sg13_hv transmission gates that pick the "
             "taps from HALF, and two lcdbuf cells connected as unity-gain buffers.")
    lines = [
        *opening("lcdbias", intro, BIAS_PORTS, {"supplies": supplies}, values_path, report_path, config_path,
                 schematic_run),
        run_sentence(config_path, report, report_path, values, schematic_run),
        "",
        "The system benches drive a panel of N COM lines and one SEG line at 64 Hz frames with line inversion, 1 nF "
        "per pixel and 10 kOhm in series with each line, through sg13_hv transmission gates. ratio_err_pct is the "
        "size of the error of the measured Von/Voff against abbuf.lcd's ratio, and the level rows give each level's "
        "largest deviation from its ideal tap over the last quarter of every half-slot. Each worst value is the one "
        "nearest its bound over every corner, on the schematic and after extraction, and a worst value outside its "
        "bound is marked (miss).",
        "",
        *table,
        "",
        "## Ratio error by corner",
        "",
        "Each cell is the worst value of its row at one corner, picked as in the performance table.",
        "",
        *corner_table(config, values, ratio_rows),
        "",
    ]
    if level_rows:
        lines += ["## Levels and current by corner", "", *corner_table(config, values, level_rows), ""]
    lines += [
        "## Selection ratio and optimum bias",
        "",
        "With N COM lines and bias 1/a, Von/Voff = sqrt((a² + N − 1)/((a − 2)² + N − 1)). Its maximum over a lies "
        "at a = sqrt(N) + 1, which abbuf.lcd also finds numerically. lcdbias gives a = 2 and a = 3.",
        "",
        *ratio_table(),
        "",
    ]
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.views", description="write the views of lcdbuf")
    commands = parser.add_subparsers(dest="command", required=True)
    sheet = commands.add_parser("datasheet", help="write doc/datasheet.md from a signoff run")
    sheet.add_argument("--values", default="build/signoff/lcdbuf/spec/values.csv")
    sheet.add_argument("--report", default="build/signoff/lcdbuf/report.json")
    sheet.add_argument("--config", default="signoff/lcdbuf.toml")
    sheet.add_argument("--schematic", default="build/schematic/lcdbuf.values.csv")
    sheet.add_argument("--out", default="doc/datasheet.md")
    bias = commands.add_parser("bias-datasheet", help="write doc/lcdbias-datasheet.md from a signoff run")
    bias.add_argument("--values", default="build/signoff/lcdbias/spec/values.csv")
    bias.add_argument("--report", default="build/signoff/lcdbias/report.json")
    bias.add_argument("--config", default="signoff/lcdbias.toml")
    bias.add_argument("--schematic", default="build/schematic/lcdbias.values.csv")
    bias.add_argument("--out", default="doc/lcdbias-datasheet.md")
    arguments = parser.parse_args(argv)

    write = datasheet if arguments.command == "datasheet" else bias_datasheet
    try:
        text = write(arguments.values, arguments.report, arguments.config, Path.cwd(), arguments.schematic)
    except (ViewError, schematic.SchematicError, worst.WorstError, spec.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
