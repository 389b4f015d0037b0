"""The schematic pass of a block: every bench of its signoff configuration, run with `signoff sim --schematic`.

make schematic runs the benches one after another, each into build/schematic/NAME/BENCH with its exit status in
BENCH.status beside it, and this module gathers their spec/values.csv into build/schematic/NAME.values.csv with a
stamp that names the commit. signoff sim exits 1 both for a run that failed and for a row that missed its bound,
so a bench is taken only when every row it feeds has values and, after an exit of 1, one of its rows misses.
"""

import argparse
import csv
import json
import subprocess
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from abbuf import worst

SIZE_FIGURES = {"area_um2", "width_um", "height_um"}
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
STAMP_KEYS = ("target", "config", "benches", "commit", "commit_date", "changed", "gathered")


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Schematic:
    path: Path
    values: worst.Values
    stamp: dict


# rows and benches

def bench_rows(config):
    """Each bench's rows in the configuration's order; a layout figure (CELL.area_um2) has no bench."""
    rows = {bench: [] for bench in config.benches}
    for name, row in config.rows.items():
        if row.bench in rows:
            rows[row.bench].append(name)
        elif row.figure.partition(".")[2] not in SIZE_FIGURES:
            raise SchematicError(f"row {name}: its figure {row.figure!r} names no [[bench]] of the configuration")
    return rows


def schematic_rows(config):
    return [name for names in bench_rows(config).values() for name in names]


# paths

def stamp_path(values_path):
    values_path = Path(values_path)
    if not values_path.name.endswith(".values.csv"):
        raise SchematicError(f"{values_path}: a schematic values file is named NAME.values.csv")
    return values_path.with_name(values_path.name.removesuffix(".values.csv") + ".run.json")


def outputs(name, build):
    folder = Path(build) / "schematic"
    return folder / name, folder / f"{name}.values.csv", folder / f"{name}.table.md", folder / f"{name}.run.json"


# gathering

def fault_of(log, row):
    """signoff's own reason for a row without values, from the bench's output."""
    head = f"row {row}, not measured: "
    try:
        lines = log.read_text().splitlines()
    except FileNotFoundError:
        return f"no output ({log} not found)"
    return next((line.removeprefix(head) for line in lines if line.startswith(head)), f"no value (see {log})")


def last_line(log):
    try:
        lines = [line for line in log.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        return f"{log} not found"
    return lines[-1] if lines else f"{log} is empty"


def bench_values(path):
    """A bench's values, or none where its file holds only the header (every run of it failed, or it feeds no row)."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SchematicError(f"{path}: file not found") from None
    lines = text.splitlines()
    if len(lines) == 1 and next(csv.reader(lines)) == worst.COLUMNS:
        return worst.Values({}, {})
    return worst.read_values(path)


def met(config, name, points):
    row = config.rows[name]
    return worst.pick(points, row.low, row.high, row.statistic, config.corners).met


def judge(config, runs, bench, rows):
    """One bench's value lines, table lines and missed rows; a run that failed raises SchematicError."""
    status_path, log = runs / f"{bench}.status", runs / f"{bench}.log"
    try:
        status = int(status_path.read_text())
    except FileNotFoundError:
        raise SchematicError(f"bench {bench}: {status_path} not found, so its run did not finish") from None
    except ValueError:
        raise SchematicError(f"bench {bench}: {status_path} holds no exit status") from None
    if status not in (0, 1):
        raise SchematicError(f"bench {bench}: signoff sim exited {status}: {last_line(log)}")

    values_path = runs / bench / "spec" / "values.csv"
    values = bench_values(values_path)
    foreign = sorted(set(values.points) - set(rows))
    if foreign:
        raise SchematicError(f"{values_path}: rows {', '.join(foreign)} are not rows of bench {bench}")
    layout = sorted(name for name, kinds in values.netlists.items() if kinds != {"schematic"})
    if layout:
        raise SchematicError(f"{values_path}: rows {', '.join(layout)} did not run on the schematic")
    missing = [name for name in rows if name not in values.points]
    if missing:
        raise SchematicError(f"bench {bench}: " + "; ".join(f"row {name} has no value: {fault_of(log, name)}"
                                                             for name in missing))

    missed = [name for name in rows if not met(config, name, values.points[name])]
    if status == 1 and all(config.rows[name].stretch for name in missed):
        raise SchematicError(f"bench {bench}: signoff sim exited 1 and no binding row missed, so a run failed: "
                             f"{last_line(log)}")
    table_path = values_path.with_name("table.md")
    try:
        table = table_path.read_text().splitlines()[2:]
    except FileNotFoundError:
        raise SchematicError(f"{table_path}: file not found") from None
    return values_path.read_text().splitlines()[1:], table, missed


def git(root, *arguments):
    try:
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SchematicError(f"git {' '.join(arguments)} failed in {root}, so the pass can't be stamped: {error}") \
            from None


def gather(config_path, root, build):
    """Writes NAME.values.csv, NAME.table.md and NAME.run.json from the runs under build/schematic/NAME."""
    config_path, root = Path(config_path), Path(root)
    runs, values_out, table_out, stamp_out = outputs(config_path.stem, build)
    for old in (values_out, table_out, stamp_out):
        old.unlink(missing_ok=True)

    config = worst.read_config(config_path, root)
    body, table, lines, failures = [], [], [], []
    for bench, rows in bench_rows(config).items():
        try:
            values, rows_of_table, missed = judge(config, runs, bench, rows)
        except (SchematicError, worst.WorstError) as error:
            failures.append(str(error))
            continue
        body += values
        table += rows_of_table
        lines.append(f"{bench}: {len(rows)} row" + "s" * (len(rows) != 1)
                     + (f", missed {', '.join(missed)}" if missed else ""))
    if failures:
        raise SchematicError(f"{config_path}: {len(failures)} of {len(config.benches)} benches failed on the "
                             "schematic:\n  " + "\n  ".join(failures))

    stamp = {
        "target": "make schematic",
        "config": str(config_path),
        "benches": list(config.benches),
        "commit": git(root, "rev-parse", "HEAD"),
        "commit_date": git(root, "show", "-s", "--format=%cs", "HEAD"),
        "changed": bool(git(root, "status", "--porcelain", "--untracked-files=no")),
        "gathered": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }
    values_out.write_text("\n".join([",".join(worst.COLUMNS), *body]) + "\n")
    table_out.write_text("\n".join([TABLE_HEADER, "|---" * 8 + "|", *table]) + "\n")
    stamp_out.write_text(json.dumps(stamp, indent=1) + "\n")
    return values_out, lines


# reading back

def read_stamp(path):
    try:
        stamp = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SchematicError(f"{path}: file not found; run make schematic") from None
    except json.JSONDecodeError as error:
        raise SchematicError(f"{path}: not JSON ({error})") from None
    if not isinstance(stamp, dict) or any(key not in stamp for key in STAMP_KEYS):
        raise SchematicError(f"{path}: not a stamp of make schematic (keys {', '.join(STAMP_KEYS)})")
    return stamp


def read(values_path, config):
    """The schematic values of a block, held to its configuration; a missing row or file raises."""
    values_path = Path(values_path)
    values = worst.read_values(values_path)
    stamp = read_stamp(stamp_path(values_path))
    expected = schematic_rows(config)
    if list(stamp["benches"]) != list(config.benches):
        raise SchematicError(f"{values_path}: the pass ran benches {', '.join(stamp['benches'])}, and the "
                             f"configuration now has {', '.join(config.benches)}; run make schematic")
    foreign = sorted(set(values.points) - set(expected))
    if foreign:
        raise SchematicError(f"{values_path}: rows {', '.join(foreign)} are no bench rows of the configuration")
    layout = sorted(name for name, kinds in values.netlists.items() if kinds != {"schematic"})
    if layout:
        raise SchematicError(f"{values_path}: rows {', '.join(layout)} did not run on the schematic")
    missing = [name for name in expected if name not in values.points]
    if missing:
        raise SchematicError(f"{values_path}: no value of rows {', '.join(missing)}")
    return Schematic(values_path, values, stamp)


def describe(schematic):
    """The pass in words, for a document that quotes it."""
    stamp = schematic.stamp
    tree = "the working tree of" if stamp["changed"] else "commit"
    return (f"`{stamp['target']}` of {stamp['gathered']} on {tree} {stamp['commit'][:7]} "
            f"(committed {stamp['commit_date']})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.schematic", description="the schematic pass of a block")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("benches", help="print the [[bench]] names of a configuration, one a line")
    listing.add_argument("config")
    collect = commands.add_parser("gather", help="gather each block's runs into build/schematic/NAME.values.csv")
    collect.add_argument("configs", nargs="+")
    collect.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)

    if arguments.command == "benches":
        try:
            config = worst.read_config(arguments.config, Path.cwd())
            bench_rows(config)
        except (SchematicError, worst.WorstError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        print("\n".join(config.benches))
        return 0

    status = 0
    for config_path in arguments.configs:
        try:
            written, lines = gather(config_path, Path.cwd(), arguments.build)
        except (SchematicError, worst.WorstError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        print("\n".join(f"{Path(config_path).stem} {line}" for line in lines))
        print(f"wrote {written}")
    return status


if __name__ == "__main__":
    sys.exit(main())
