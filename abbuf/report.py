"""Every specification row of a block before and after extraction, with the misses listed last.

The schematic column comes from the block's `make schematic` pass (build/schematic/NAME.values.csv) and the
extracted column from its last `signoff run` (build/signoff/NAME/spec/values.csv and report.json). Each column gives
a row's worst value over every point it was simulated at, picked as in the datasheet, and whether it meets the
bound. A missing file or row, or a line that can't be read, stops the report with the file named.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from abbuf import schematic, views, worst


class ReportError(ValueError):
    pass


def number(value):
    # six digits, so that a value just past its bound does not print as the bound
    return f"{value:.6g}"


@dataclass(frozen=True)
class Line:
    row: worst.Row
    schematic: worst.Pick | None
    extracted: worst.Pick
    netlists: frozenset


@dataclass(frozen=True)
class Miss:
    row: worst.Row
    column: str
    pick: worst.Pick

    def __str__(self):
        row, point = self.row, self.pick.worst
        unit = f" {row.unit}" if row.unit else ""
        return (f"{row.name}, {self.column}: {number(point.value)}{unit} at {point.where}, "
                f"{number(-self.pick.margin)}{unit} outside {row.bound}" + ", stretch row" * row.stretch)


def paths(name, build="build"):
    build = Path(build)
    return {
        "schematic": build / "schematic" / f"{name}.values.csv",
        "extracted": build / "signoff" / name / "spec" / "values.csv",
        "report": build / "signoff" / name / "report.json",
        "out": build / "report" / f"{name}.md",
    }


def compare(config, schematic_run, extracted, report, extracted_path, report_path):
    """A Line for every row of the configuration, in its order."""
    unknown = sorted(set(extracted.points) - set(config.rows))
    if unknown:
        raise ReportError(f"{extracted_path}: rows {', '.join(unknown)} are not rows of the configuration")
    missing = [name for name in config.rows if name not in extracted.points]
    if missing:
        raise ReportError(f"{extracted_path}: no value of rows {', '.join(missing)}")

    lines = []
    for name, row in config.rows.items():
        after = worst.pick(extracted.points[name], row.low, row.high, row.statistic, config.corners)
        views.check_same_run(report, name, after, report_path)
        before = None
        if name in schematic_run.values.points:
            before = worst.pick(schematic_run.values.points[name], row.low, row.high, row.statistic, config.corners)
        lines.append(Line(row, before, after, frozenset(extracted.netlists[name])))
    return lines


def misses(lines):
    found = []
    for line in lines:
        found += [Miss(line.row, column, pick) for column, pick in (("schematic", line.schematic),
                                                                     ("extracted", line.extracted))
                  if pick is not None and not pick.met]
    return found


def cells(pick):
    if pick is None:
        return ["layout only", "", ""]
    return [number(pick.worst.value), pick.worst.where, "yes" if pick.met else "no"]


def block_report(config_path, root, files):
    """The report of one block as Markdown, and its misses; files as paths() gives them."""
    name = Path(config_path).stem
    config = worst.read_config(config_path, root)
    schematic_run = schematic.read(files["schematic"], config)
    extracted = worst.read_values(files["extracted"])
    report = views.read_report(files["report"])
    lines = compare(config, schematic_run, extracted, report, files["extracted"], files["report"])

    text = [
        f"# {name} before and after extraction",
        "",
        f"The schematic column comes from {files['schematic']}, written by {schematic.describe(schematic_run)}. "
        f"The extracted column comes from {files['extracted']}, written by the `signoff run` of {config_path} "
        f"(signoff {report['version']}) dated {views.run_date(files['report'])}, whose verdict is "
        f"{report['verdict']}. Each value is the row's worst over every corner and point it was simulated at, and "
        "a layout figure has no schematic value.",
        "",
        "| Row | Bound | Unit | Schematic | Where | Met | Extracted | Where | Met |",
        "|---" * 9 + "|",
    ]
    for line in lines:
        row, after = line.row, cells(line.extracted)
        # rows that the sign-off run simulated on the schematic are named as such
        if line.netlists != {"layout"}:
            after[1] += f" ({' and '.join(sorted(line.netlists))} netlist)"
        text.append("| " + " | ".join([row.name + " (stretch)" * row.stretch, row.bound, row.unit,
                                        *cells(line.schematic), *after]) + " |")
    missed = misses(lines)
    text += ["", "## Misses", ""]
    text += [f"- {miss}" for miss in missed] or ["No row misses its bound, before or after extraction."]
    return "\n".join(text) + "\n", missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.report",
                                     description="every row of each block before and after extraction")
    parser.add_argument("configs", nargs="*", default=["signoff/lcdbuf.toml", "signoff/lcdbias.toml"])
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)

    failed, missed = [], []
    for config_path in arguments.configs:
        name = Path(config_path).stem
        files = paths(name, arguments.build)
        out = files["out"]
        out.unlink(missing_ok=True)
        try:
            text, found = block_report(config_path, Path.cwd(), files)
        except (ReportError, schematic.SchematicError, views.ViewError, worst.WorstError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(text)
        print(f"wrote {out}\n")
        missed += [f"{name} {miss}" for miss in found]

    if missed:
        print(f"misses ({len(missed)}):")
        print("\n".join(f"  {miss}" for miss in missed))
    elif not failed:
        print("misses: none")
    if failed:
        print(f"error: no report of {', '.join(failed)}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
