"""Saturation margins of every lcdbuf device at every corner and level.

We run the schematic as a unity-gain follower without load, once for each corner of the limits file and each
level of the specification, and read every PSP instance's own operating point (ids, vgs, vds and its
saturation voltage vdss). A device meant to saturate must keep V_DS - V_DSAT of at least 50 mV. The devices
that are not meant to are listed with their reasons in specs/lcdbuf.oppoint.toml, and a series stack is
judged by its drain-end segment only. The report goes to doc/lcdbuf-oppoint.md, and any miss exits 1.
"""

import argparse
import datetime
import math
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from abbuf import kit, netlist, ngspice, spec

ROOT = kit.ROOT
RUN_ROOT = ngspice.RUN_ROOT / "oppoint"
DEFAULT_NETLIST = ROOT / "cells" / "lcdbuf.spice"
DEFAULT_SIZES = ROOT / "sizing" / "lcdbuf.sizes.toml"
DEFAULT_SPEC = ROOT / "specs" / "lcdbuf.toml"
DEFAULT_EXCEPTIONS = ROOT / "specs" / "lcdbuf.oppoint.toml"
DEFAULT_OUT = ROOT / "doc" / "lcdbuf-oppoint.md"
TEMPLATE = "char/oppoint.sp.j2"

MARGIN_MIN_V = 0.050
# a margin of exactly 50 mV can come out a few aV short after the float subtraction, so 1 nV is allowed
MARGIN_ROUNDING_V = 1e-9
# OUT further than this from INP means ngspice found no proper follower operating point
FOLLOW_TOLERANCE_V = 0.020
MAX_RUNS = 4
QUANTITIES = ("ids", "vgs", "vds", "vdss")
EXCEPTION_KEYS = {"devices", "reason", "label", "off_below_a"}

SATURATED = "saturated"
MISSES = f"MISSES {MARGIN_MIN_V * 1e3:g} mV"
SEGMENT = "series-stack segment"


class OppointError(RuntimeError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    ids: float
    vgs: float
    vds: float
    vdss: float

    @property
    def margin(self):
        return self.vds - self.vdss


@dataclass(frozen=True)
class Exemption:
    devices: tuple
    reason: str
    label: str
    off_below_a: float | None = None

    def applies(self, point):
        return self.off_below_a is None or abs(point.ids) < self.off_below_a


@dataclass(frozen=True)
class Row:
    corner: str
    level: float
    device: str
    group: str
    point: OperatingPoint
    state: str

    @property
    def judged(self):
        return self.state in (SATURATED, MISSES)

    @property
    def misses(self):
        return self.state == MISSES


# series stacks

def stacks(devices):
    """Series stacks found from the pins, keyed by stack name, drain-end segment first.

    A segment follows another when its drain is the other's source, that net reaches no third pin and both
    share model, group, gate and bulk. A chain counts as a stack only when its segments are named
    NAME_1 ... NAME_n in that order, so NAME_1 sits at the stack's drain.
    """
    uses = Counter(net for device in devices for _, net in device.pins)
    by_drain = {}
    for device in devices:
        by_drain.setdefault(device.net("d"), []).append(device)

    def same_kind(upper, lower):
        return (upper.model, upper.group, upper.net("g"), upper.net("b")) == \
               (lower.model, lower.group, lower.net("g"), lower.net("b"))

    below = {}
    for upper in devices:
        middle = upper.net("s")
        if uses[middle] != 2 or middle in netlist.PORTS or middle == upper.net("d"):
            continue
        followers = [lower for lower in by_drain.get(middle, []) if lower is not upper and same_kind(upper, lower)]
        if len(followers) == 1:
            below[upper.name] = followers[0]

    found = {}
    lower_names = {device.name for device in below.values()}
    for head in devices:
        if head.name not in below or head.name in lower_names:
            continue
        chain = [head]
        while chain[-1].name in below and len(chain) <= len(devices):
            chain.append(below[chain[-1].name])
        base = head.name.rpartition("_")[0]
        if base and [device.name for device in chain] == [f"{base}_{k}" for k in range(1, len(chain) + 1)]:
            found[base] = tuple(chain)
    return found


def inner_segments(devices):
    return {segment.name for chain in stacks(devices).values() for segment in chain[1:]}


# exceptions

def load_exemptions(path, devices):
    """The exceptions file, checked against the netlist, as a map from device name to its Exemption."""
    table = spec.read_toml(path, OppointError)
    entries = table.get("exception")
    if not isinstance(entries, list) or not entries:
        raise OppointError(f"{path}: no [[exception]] table")
    unknown_keys = sorted(set(table) - {"exception"})
    if unknown_keys:
        raise OppointError(f"{path}: unknown key {unknown_keys[0]!r}")

    members = {device.name: (device.name,) for device in devices}
    for name, chain in stacks(devices).items():
        members[name] = tuple(segment.name for segment in chain)

    by_device = {}
    for index, entry in enumerate(entries, start=1):
        where = f"{path}: exception {index}"
        extra = sorted(set(entry) - EXCEPTION_KEYS)
        if extra:
            raise OppointError(f"{where}: unknown key {extra[0]!r}")
        names = entry.get("devices")
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise OppointError(f"{where}: devices must be a list of device names")
        for key in ("reason", "label"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise OppointError(f"{where}: {key} must be a sentence")
        limit = entry.get("off_below_a")
        if limit is not None and (isinstance(limit, bool) or not isinstance(limit, (int, float)) or limit <= 0):
            raise OppointError(f"{where}: off_below_a = {limit!r} must be a positive current in A")

        exemption = Exemption(tuple(names), entry["reason"].strip(), entry["label"].strip(),
                              None if limit is None else float(limit))
        for name in names:
            if name not in members:
                raise OppointError(f"{where}: the netlist has no device {name}")
            for member in members[name]:
                if member in by_device:
                    raise OppointError(f"{where}: {member} is already listed")
                by_device[member] = exemption
    return by_device


# judgement

def classify(name, point, exemptions, inner):
    if name in inner:
        return SEGMENT
    exemption = exemptions.get(name)
    if exemption is not None and exemption.applies(point):
        return exemption.label
    return SATURATED if point.margin >= MARGIN_MIN_V - MARGIN_ROUNDING_V else MISSES


def assess(devices, exemptions, corner, level, points):
    inner = inner_segments(devices)
    return [Row(corner, level, device.name, device.group, points[device.name],
                classify(device.name, points[device.name], exemptions, inner))
            for device in devices]


def smallest_margins(rows):
    """The judged row of least margin in each group, groups in order of first appearance."""
    smallest = {}
    for row in rows:
        if row.judged and (row.group not in smallest or row.point.margin < smallest[row.group].point.margin):
            smallest[row.group] = row
    return smallest


# log

def parse_log(text, names, source):
    """The follower's output and every device's operating point from one log; anything garbled raises."""
    out = None
    points = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("oppoint", "oppoint_out"):
            continue
        try:
            if fields[0] == "oppoint_out":
                if len(fields) != 2 or out is not None:
                    raise ValueError
                out = float(fields[1])
                if not math.isfinite(out):
                    raise ValueError
                continue
            if len(fields) != 2 + len(QUANTITIES):
                raise ValueError
            values = [float(field) for field in fields[2:]]
            if not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise OppointError(f"{source}: unparsed line {line.strip()!r}") from None
        name = fields[1]
        if name not in names:
            raise OppointError(f"{source}: operating point of unknown device {name}")
        if name in points:
            raise OppointError(f"{source}: two operating points of {name}")
        points[name] = OperatingPoint(*values)

    if out is None:
        raise OppointError(f"{source}: no output voltage")
    missing = [name for name in names if name not in points]
    if missing:
        raise OppointError(f"{source}: no operating point of {', '.join(missing)}")
    return out, points


def read_log(path, names):
    path = Path(path)
    if not path.is_file():
        raise OppointError(f"{path}: no ngspice log")
    return parse_log(path.read_text(), names, path)


# runs

def load_corners(spec_path, names=None):
    """The corners (kit.Corner) of the limits file that the specification names, in file order."""
    spec_path = Path(spec_path)
    table = spec.read_toml(spec_path, OppointError)
    if not isinstance(table.get("limits"), str):
        raise OppointError(f"{spec_path}: no limits file named")
    limits_path = (spec_path.parent / table["limits"]).resolve()
    try:
        corners = list(kit.corners(limits_path))
    except kit.KitError as error:
        raise OppointError(str(error)) from None
    if names:
        known = [corner.name for corner in corners]
        unknown = [name for name in names if name not in known]
        if unknown:
            raise OppointError(f"unknown corner {', '.join(unknown)}; {limits_path} has {', '.join(known)}")
        corners = [corner for corner in corners if corner.name in names]
    return corners


def check_netlist(netlist_path, sizes):
    """The netlist must hold exactly the devices that the sizes give, or the probes would miss them."""
    path = Path(netlist_path)
    if not path.is_file():
        raise OppointError(f"{path}: netlist not found")
    drawn = {line.strip() for line in path.read_text().splitlines() if line.startswith("X")}
    expected = {line for line in netlist.render(sizes).splitlines() if line.startswith("X")}
    if drawn != expected:
        differ = sorted({line.split()[0] for line in drawn ^ expected})
        raise OppointError(f"{path} does not match the sizes ({', '.join(differ)} differ); run make netlist")


def deck(corner, level, devices, netlist_path, cell=netlist.CELL):
    probes = [(device.name, kit.PRIMITIVES[device.model][1]) for device in devices]
    return ngspice.render(TEMPLATE, cell=cell, corner=corner.name, models=kit.model_lines(corner),
                          vdd_v=f"{corner.vdd_v:g}", level_v=f"{level:g}", netlist=Path(netlist_path).resolve(),
                          probes=probes)


def simulate(corner, level, devices, netlist_path, cell, run_root):
    """One corner and level in a run folder of its own under run_root."""
    try:
        run_dir = ngspice.run_folder(f"{corner.name}_{level:g}", run_root)
        run = ngspice.run(deck(corner, level, devices, netlist_path, cell), name="oppoint", folder=run_dir)
    except (ngspice.SimulationError, kit.KitError) as error:
        raise OppointError(str(error)) from None

    out, points = read_log(run.log_path, [device.name for device in devices])
    if abs(out - level) > FOLLOW_TOLERANCE_V:
        raise OppointError(f"{run.deck}: OUT = {out:.4g} V at INP = {level:g} V, "
                           "which is not the follower's operating point")
    return points


def run(devices, exemptions, corners, levels, netlist_path, cell=netlist.CELL, run_root=RUN_ROOT):
    for device in devices:
        if device.model not in kit.PRIMITIVES:
            raise OppointError(f"{device.name}: no operating point for model {device.model}")
    jobs = [(corner, level) for corner in corners for level in levels]

    def job(pair):
        corner, level = pair
        points = simulate(corner, level, devices, netlist_path, cell, run_root)
        return assess(devices, exemptions, corner.name, level, points)

    with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        return [row for rows in pool.map(job, jobs) for row in rows]


# report

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text.extend("| " + " | ".join(line) + " |" for line in lines)
    return "\n".join(text)


def format_current_na(current_a):
    return f"{current_a * 1e9:.4g}"


def format_fixed(value, scale=1.0, digits=3):
    text = f"{value * scale:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def report(rows, exemptions, command, netlist_path, exceptions_path, corners, levels):
    misses = [row for row in rows if row.misses]
    groups = smallest_margins(rows)
    entries = list(dict.fromkeys(exemptions.values()))
    level_text = ", ".join(f"{level:g}" for level in levels)

    text = [
        f"<!-- generated by {command} from {shown(netlist_path)} on {datetime.date.today()}; "
        "edit the circuit or the exceptions, not this file -->",
        "# lcdbuf operating points",
        "",
        f"The schematic ({shown(netlist_path)}) is run as a unity-gain follower without load at INP = "
        f"{level_text} V, at {len(corners)} corners ({', '.join(corner.name for corner in corners)}). For every "
        "device we read the PSP model's own operating point. V_DSAT is the model's saturation voltage vdss, and "
        f"the margin is V_DS − V_DSAT. A device meant to saturate must keep at least {MARGIN_MIN_V * 1e3:g} mV. "
        "The quantities are given in the device's own polarity as the model prints them, so a conducting PMOS "
        "shows a positive I_D, V_GS and V_DS.",
        "",
        "A gate longer than the model's range is drawn as a series stack NAME_1 ... NAME_n. The stack is judged "
        "by its drain-end segment NAME_1, and the other segments are listed as series-stack segments, because "
        "their V_DS is small by design.",
        "",
    ]
    if misses:
        text.append(f"{len(misses)} points miss the margin, every one listed as MISSES in the tables below.")
    else:
        text.append(f"Every judged device keeps {MARGIN_MIN_V * 1e3:g} mV at every point.")

    text += ["", "## Smallest margin per group", ""]
    text.append(table(
        ("group", "device", "corner", "level (V)", "margin (mV)"),
        [(group, row.device, row.corner, f"{row.level:g}", format_fixed(row.point.margin, 1e3, 1))
         for group, row in groups.items()],
    ))

    text += [
        "",
        "## Exceptions",
        "",
        f"These devices are not meant to saturate, and {shown(exceptions_path)} lists them with their reasons. "
        "An exception with a current holds only at points where |I_D| is below it, and elsewhere the device is "
        "judged like any other. Layout dummies are not in the schematic, so they have no operating point here.",
        "",
    ]
    text.append(table(
        ("devices", "holds", "state", "reason"),
        [(", ".join(entry.devices),
          "every point" if entry.off_below_a is None else f"|I_D| < {format_current_na(entry.off_below_a)} nA",
          entry.label, entry.reason)
         for entry in entries],
    ))

    text += ["", "## Every device and point", ""]
    text.append(table(
        ("corner", "level (V)", "device", "group", "I_D (nA)", "V_GS (V)", "V_DS (V)", "V_DSAT (V)",
         "margin (mV)", "state"),
        [(row.corner, f"{row.level:g}", row.device, row.group, format_current_na(row.point.ids),
          format_fixed(row.point.vgs), format_fixed(row.point.vds), format_fixed(row.point.vdss),
          format_fixed(row.point.margin, 1e3, 1), row.state)
         for row in rows],
    ))
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.oppoint", description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", type=Path, default=DEFAULT_NETLIST)
    parser.add_argument("--sizes", type=Path, default=DEFAULT_SIZES)
    parser.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
    parser.add_argument("--exceptions", type=Path, default=DEFAULT_EXCEPTIONS)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--corner", nargs="+", action="extend", metavar="NAME", help="corners (default all)")
    arguments = parser.parse_args(argv)
    command = " ".join(["python -m abbuf.oppoint", *(sys.argv[1:] if argv is None else argv)])

    try:
        try:
            sizes = netlist.load_sizes(arguments.sizes)
            devices = netlist.devices(sizes)
        except (netlist.SizesError, OSError) as error:
            raise OppointError(f"{arguments.sizes}: {error}") from None
        check_netlist(arguments.netlist, sizes)
        exemptions = load_exemptions(arguments.exceptions, devices)
        try:
            levels = spec.load(arguments.spec).levels
        except spec.SpecError as error:
            raise OppointError(str(error)) from None
        corners = load_corners(arguments.spec, arguments.corner)
        rows = run(devices, exemptions, corners, levels, arguments.netlist)
    except OppointError as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 2

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(report(rows, exemptions, command, arguments.netlist, arguments.exceptions,
                                    corners, levels))
    misses = [row for row in rows if row.misses]
    print(f"wrote {arguments.out} ({len(rows)} rows)")
    if misses:
        print(f"oppoint: {len(misses)} points miss {MARGIN_MIN_V * 1e3:g} mV:", file=sys.stderr)
        for row in misses:
            print(f"  {row.device} {row.corner} {row.level:g} V {row.point.margin * 1e3:.1f} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
