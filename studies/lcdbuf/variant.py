"""Copies of the lcdbuf schematic with changed sizes or added elements, under build/runs/circuit/variants/."""

import copy
import pathlib
import sys

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from abbuf import netlist
from studies.lcdbuf.lib.bench import CELL, RUNS

VARIANTS = RUNS / "variants"


def write(name, text):
    VARIANTS.mkdir(parents=True, exist_ok=True)
    path = VARIANTS / f"{name}.spice"
    path.write_text(text)
    return str(path)


def make(name, changes):
    sizes = copy.deepcopy(netlist.load_sizes())
    for (group, key), value in changes.items():
        sizes[group][key] = value
    return write(name, netlist.render(sizes))


def without(name, instance):
    lines = pathlib.Path(CELL).read_text().splitlines()
    kept = [line for line in lines if line.split()[:1] != [instance]]
    if len(kept) != len(lines) - 1:
        raise ValueError(f"{CELL} has no single instance {instance}")
    return write(name, "\n".join(kept) + "\n")


def with_lines(name, extra):
    lines = pathlib.Path(CELL).read_text().splitlines()
    if not lines[-1].startswith(".ends"):
        raise ValueError(f"{CELL} does not end with .ends")
    return write(name, "\n".join(lines[:-1] + list(extra) + lines[-1:]) + "\n")


if __name__ == "__main__":
    group, key, value = sys.argv[1], sys.argv[2], float(sys.argv[3])
    print(make(f"{group}_{key}_{value:g}", {(group, key): value}))
