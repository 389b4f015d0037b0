"""Picks the worst, best and typical value of each specification row from signoff's spec/values.csv.

A value's margin is its distance inside the row's bound (value minus min, max minus value, the smaller of
the two for a two-sided row), so the worst value has the least margin and the best the greatest. A negative
worst margin means the row is not met. Run it alone to print the worst point of every row of a values file.
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from abbuf import spec

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class WorstError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    value: float
    where: str


@dataclass(frozen=True)
class Row:
    name: str
    low: float | None
    high: float | None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    statistic: str = "worst"
    figure: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def bound(self):
        parts = []
        if self.low is not None:
            parts.append(f"≥ {self.low:g}")
        if self.high is not None:
            parts.append(f"≤ {self.high:g}")
        return ", ".join(parts)


@dataclass(frozen=True)
class Pick:
    worst: Point
    best: Point
    typical: tuple | None
    margin: float

    @property
    def met(self):
        return self.margin >= 0


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise WorstError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WorstError(f"{where}: {text!r} is not a finite number")
    return value


def margin(value, low, high):
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    if not sides:
        raise WorstError("the row has no bound (min or max)")
    return min(sides)


def corner_of(where):
    return where.replace(",", " ").split(maxsplit=1)[0] if where.strip() else ""


def typical(points, statistic="worst", corners=()):
    """Least and greatest value at tt, or None where no point is at tt.

    A statistic row gives two values a point (mean - 3 sigma and mean + 3 sigma), so its typical is the
    mean of each point's pair. A figure with no corner in its places (the layout's area) is typical everywhere.
    """
    named = [point for point in points if corner_of(point.where) in corners]
    chosen = [point for point in points if corner_of(point.where) == "tt"] if named else list(points)
    if not chosen:
        return None
    if statistic == "worst":
        values = [point.value for point in chosen]
    else:
        groups = {}
        for point in chosen:
            groups.setdefault(point.where, []).append(point.value)
        values = [sum(group) / len(group) for group in groups.values()]
    return min(values), max(values)


def pick(points, low=None, high=None, statistic="worst", corners=()):
    points = [Point(number(point.value, point.where), point.where) for point in points]
    if low is None and high is None:
        raise WorstError("the row has no bound (min or max)")
    if not points:
        raise WorstError("the row has no values")

    worst = min(points, key=lambda point: margin(point.value, low, high))
    best = max(points, key=lambda point: margin(point.value, low, high))
    return Pick(worst, best, typical(points, statistic, corners), margin(worst.value, low, high))


# signoff configuration

def config_tables(config, root):
    """Each file of a signoff configuration with its table, the included ones first."""
    table = spec.read_toml(config, WorstError)
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        yield from config_tables(root / include, root)
    yield config, table


@dataclass(frozen=True)
class Config:
    rows: dict
    corners: tuple
    supplies: frozenset
    at: dict
    benches: tuple = ()


def read_config(config, root=None):
    """The rows, corners and conditions of a signoff configuration and the files it includes, in order."""
    config = Path(config)
    root = Path(root) if root else Path.cwd()
    rows, corners, supplies, at, benches = {}, [], set(), {}, []
    for path, table in config_tables(config, root):
        for bench in table.get("bench", []):
            if not bench.get("name"):
                raise WorstError(f"{path}: a [[bench]] entry has no name")
            benches.append(bench["name"])
        for corner in table.get("corner", []):
            corners.append(corner["name"])
            supplies.add(corner["vdd"])
        for entry in table.get("spec", []):
            name = entry.get("name")
            if not name:
                raise WorstError(f"{path}: a [[spec]] entry has no name")
            if name in rows:
                raise WorstError(f"{path}: row {name} is given twice")
            rows[name] = Row(name, entry.get("min"), entry.get("max"), entry.get("unit", ""), entry.get("about", ""),
                             entry.get("stretch", False), entry.get("statistic", "worst"), entry.get("figure", ""))
            at[name] = entry.get("at", {})
    if not rows:
        raise WorstError(f"{config}: no [[spec]] rows")
    return Config(rows, tuple(corners), frozenset(supplies), at, tuple(benches))


# values file

@dataclass(frozen=True)
class Values:
    points: dict
    netlists: dict


def read_values(path):
    """The points of every row in a values.csv, and the netlist kinds each row ran on."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WorstError(f"{path}: file not found") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines:
        raise WorstError(f"{path}: empty")
    if lines[0] != COLUMNS:
        raise WorstError(f"{path}: header is {','.join(lines[0])!r}, not {','.join(COLUMNS)!r}")
    if len(lines) == 1:
        raise WorstError(f"{path}: no values under the header")

    points, netlists = {}, {}
    for line_number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{line_number}"
        if len(line) != len(COLUMNS):
            raise WorstError(f"{where}: {len(line)} columns, not {len(COLUMNS)}")
        row, place, value, _, netlist = line
        if not row or not place or not netlist:
            raise WorstError(f"{where}: the row, where or netlist column is empty")
        points.setdefault(row, []).append(Point(number(value, where), place))
        netlists.setdefault(row, set()).add(netlist)
    return Values(points, netlists)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.worst", description="print the worst point of every row")
    parser.add_argument("values", nargs="?", default="build/signoff/lcdbuf/spec/values.csv")
    parser.add_argument("--config", default="signoff/lcdbuf.toml")
    arguments = parser.parse_args(argv)
    try:
        config = read_config(arguments.config, Path.cwd())
        values = read_values(arguments.values)
        for name, row in config.rows.items():
            if name not in values.points:
                print(f"{name:<14} not measured")
                continue
            found = pick(values.points[name], row.low, row.high, row.statistic, config.corners)
            state = "met" if found.met else "NOT MET"
            print(f"{name:<14} {found.worst.value:<12.5g} {row.unit:<6} {state:<8} at {found.worst.where}")
    except WorstError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
