"""Reads a buffer's specification file and the locked limits it names into a checked Spec.

The specification file holds the design's own choices (levels, loads, targets, devices) and the limits
file holds every bound, so each limit is written once. Any fault stops the tool with the file and key.
"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd"}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    path: Path
    cell: str
    devices: tuple
    vlcd: float
    levels: tuple
    loads: tuple
    light_load: float
    targets: dict
    corners: tuple
    rows: dict


def value(text, where):
    """A SPICE-style number such as 1n or 3.3, in SI units."""
    match = re.fullmatch(r"\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*(meg|[fpnumk]?)\s*", str(text))
    if not match:
        raise SpecError(f"{where}: {text!r} is not a number with an optional SPICE suffix (f p n u m k meg)")
    return float(match[1]) * SUFFIXES[match[2]]


def read_toml(path, error=SpecError):
    """A TOML file's table; a missing or garbled file raises error with the path."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as fault:
        raise error(f"{path}: {fault}") from None


def _key(table, key, path):
    if key not in table:
        raise SpecError(f"{path}: key {key!r} is missing")
    return table[key]


def load(path):
    path = Path(path)
    table = read_toml(path)
    where = lambda key: f"{path}: {key}"

    vlcd = value(_key(table, "vlcd", path), where("vlcd"))
    levels = tuple(value(level, where("levels")) for level in _key(table, "levels", path))
    for level in levels:
        if not 0 < level < vlcd:
            raise SpecError(f"{where('levels')}: level {level:g} V lies outside the supply 0 V to {vlcd:g} V")
    loads = tuple(value(load, where("loads")) for load in _key(table, "loads", path))
    devices = tuple(_key(table, "devices", path))
    unknown = sorted(set(devices) - KIT_DEVICES)
    if unknown:
        raise SpecError(f"{where('devices')}: {', '.join(unknown)} is not one of {', '.join(sorted(KIT_DEVICES))}")
    targets = {name: value(text, where(f"targets.{name}")) for name, text in _key(table, "targets", path).items()}

    limits_path = path.parent / _key(table, "limits", path)
    limits = read_toml(limits_path)
    corners = tuple(corner["name"] for corner in _key(limits, "corner", limits_path))
    rows = {row["name"]: row for row in _key(limits, "spec", limits_path)}
    if "tt" not in corners:
        raise SpecError(f"{limits_path}: corner 'tt' is missing")

    return Spec(path, _key(table, "cell", path), devices, vlcd, levels, loads,
                value(_key(table, "light_load", path), where("light_load")), targets, corners, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.spec", description="check a specification file")
    parser.add_argument("spec", nargs="?", default="specs/lcdbuf.toml")
    arguments = parser.parse_args(argv)
    try:
        spec = load(arguments.spec)
    except SpecError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{spec.cell}: VLCD {spec.vlcd:g} V, levels {', '.join(f'{level:g}' for level in spec.levels)} V, "
          f"{len(spec.corners)} corners, {len(spec.rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
