"""Writes the lcdbias schematic, the bias generator around two lcdbuf cells, from its sizes file.

Six equal rppd units between VLCD and VSS give taps at 1/3, 1/2 and 2/3 of VLCD. Four transmission gates pick
each buffer's tap from HALF and its inverse (HALF low: 1/3 and 2/3, HALF high: 1/2 for both), and each lcdbuf is
connected as a unity-gain buffer inside the cell. A unit is a series string of equal segments, so a segment's
length stays one that the layout can draw straight.
"""

import argparse
import pathlib
import re
import sys
import tomllib

from abbuf import netlist
from abbuf.netlist import NMOS, PMOS, Device, SizesError

CELL = "lcdbias"
PORTS = ("VLCD", "VSS", "HALF", "V1", "V2")
BUFFER = "lcdbuf"
UNITS = 6
ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_SIZES = ROOT / "sizing" / "lcdbias.sizes.toml"
DEFAULT_OUT = ROOT / "cells" / "lcdbias.spice"
DEFAULT_BUFFER = ROOT / "cells" / "lcdbuf.spice"
RESISTOR = "rppd"
# the kit's rppd is drawn 0.5 um wide at least
MIN_RESISTOR_WIDTH_UM = 0.5

# ladder nodes from VSS up, one after each unit
LADDER_NODES = ("VSS", "lad_1", "tap_13", "tap_12", "tap_23", "lad_5", "VLCD")
TAPS = {"tap_13": 1 / 3, "tap_12": 1 / 2, "tap_23": 2 / 3}

# switches and inverter: (name, model, drain, gate, source, bulk, group)
SWITCHES = (
    # HALF inverter
    ("MIVN", NMOS, "halfb", "HALF", "VSS", "VSS", "inverter_n"),
    ("MIVP", PMOS, "halfb", "HALF", "VLCD", "VLCD", "inverter_p"),

    # V1: 1/3 with HALF low, 1/2 with HALF high
    ("MG1N", NMOS, "in1", "halfb", "tap_13", "VSS", "gate_n"),
    ("MG1P", PMOS, "in1", "HALF", "tap_13", "VLCD", "gate_p"),
    ("MG2N", NMOS, "in1", "HALF", "tap_12", "VSS", "gate_n"),
    ("MG2P", PMOS, "in1", "halfb", "tap_12", "VLCD", "gate_p"),

    # V2: 2/3 with HALF low, 1/2 with HALF high
    ("MG3N", NMOS, "in2", "halfb", "tap_23", "VSS", "gate_n"),
    ("MG3P", PMOS, "in2", "HALF", "tap_23", "VLCD", "gate_p"),
    ("MG4N", NMOS, "in2", "HALF", "tap_12", "VSS", "gate_n"),
    ("MG4P", PMOS, "in2", "halfb", "tap_12", "VLCD", "gate_p"),
)

# buffers: (name, input net, output port)
BUFFERS = (("XBUF1", "in1", "V1"), ("XBUF2", "in2", "V2"))

MOS_GROUPS = sorted({row[6] for row in SWITCHES})
GROUPS = ["ladder"] + MOS_GROUPS


def load_sizes(path=DEFAULT_SIZES):
    path = pathlib.Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from error
    missing = [group for group in GROUPS if group not in raw]
    if missing:
        raise SizesError(f"sizes file has no group {', '.join(missing)}")
    unknown = sorted(set(raw) - set(GROUPS))
    if unknown:
        raise SizesError(f"sizes file has unknown group [{unknown[0]}]")
    sizes = {}
    for group in GROUPS:
        table = raw[group]
        if not isinstance(table, dict):
            raise SizesError(f"{path}: key '{group}' must be a table [{group}]")
        keys = {"w", "l", "segments"} if group == "ladder" else {"w", "l", "ng"}
        extra = sorted(set(table) - keys)
        if extra:
            raise SizesError(f"sizes group [{group}] has unknown key '{extra[0]}'")
        if group == "ladder":
            size = {"w": netlist._number(table, group, "w", float), "l": netlist._number(table, group, "l", float),
                    "segments": netlist._number(table, group, "segments", int)}
            if size["w"] < MIN_RESISTOR_WIDTH_UM:
                raise SizesError(f"sizes key ladder.w = {size['w']:g} um is under the {MIN_RESISTOR_WIDTH_UM:g} um "
                                 f"that the kit's {RESISTOR} is drawn at")
        else:
            size = {"w": netlist._number(table, group, "w", float), "l": netlist._number(table, group, "l", float),
                    "ng": netlist._number(table, group, "ng", int)}
        sizes[group] = size
    return sizes


def ladder(sizes):
    """The rppd segments from VSS up, as (name, upper net, lower net, w, l)."""
    size = sizes["ladder"]
    segments = []
    for unit in range(1, UNITS + 1):
        lower, upper = LADDER_NODES[unit - 1], LADDER_NODES[unit]
        nets = [lower] + [f"u{unit}_{k}" for k in range(1, size["segments"])] + [upper]
        for k in range(size["segments"]):
            segments.append((f"XRU{unit}_{k + 1}", nets[k + 1], nets[k], size["w"], size["l"]))
    return segments


def devices(sizes):
    listed = []
    for name, model, drain, gate, source, bulk, group in SWITCHES:
        size = sizes[group]
        pins = (("d", drain), ("g", gate), ("s", source), ("b", bulk))
        params = {"w": size["w"], "l": size["l"], "ng": size["ng"], "m": 1}
        listed.append(netlist.check_fitted(Device(name, model, pins, params, group)))
    return listed


def unit_ohm(sizes, sheet_ohm=260.0, head_ohm_um=35.0):
    """A unit's resistance from the kit's typical sheet and head resistance of rppd, for the docs and tests."""
    size = sizes["ladder"]
    segment = sheet_ohm * size["l"] / (size["w"] + 0.006) + head_ohm_um / size["w"]
    return size["segments"] * segment


def buffer_subckt(path=DEFAULT_BUFFER):
    """The lcdbuf subcircuit as abbuf.netlist wrote it, which the schematic carries so that it has no black box."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizesError(f"{path} does not exist; write it first with python -m abbuf.netlist")
    text = path.read_text()
    if not re.search(rf"(?m)^\.subckt {BUFFER} VLCD VSS INP INN OUT$", text) or f".ends {BUFFER}" not in text:
        raise SizesError(f"{path} holds no .subckt {BUFFER} with ports VLCD VSS INP INN OUT")
    return text


def render(sizes, buffer_text):
    lines = [
        "* generated by abbuf.lcdbias from sizing/lcdbias.sizes.toml and cells/lcdbuf.spice; do not edit",
        f".subckt {CELL} {' '.join(PORTS)}",
        "* ladder",
    ]
    for name, upper, lower, w, l in ladder(sizes):
        lines.append(f"{name} {upper} {lower} VSS {RESISTOR} w={w:g}u l={l:g}u")
    lines.append("* HALF inverter and tap switches")
    for device in devices(sizes):
        nets = " ".join(net for _, net in device.pins)
        p = device.params
        lines.append(f"X{device.name} {nets} {device.model} w={p['w']:g}u l={p['l']:g}u ng={p['ng']} m={p['m']}")
    lines.append("* buffers, each in unity gain")
    for name, source, out in BUFFERS:
        lines.append(f"{name} VLCD VSS {source} {out} {out} {BUFFER}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n\n" + buffer_text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.lcdbias")
    parser.add_argument("--sizes", default=str(DEFAULT_SIZES))
    parser.add_argument("--buffer", default=str(DEFAULT_BUFFER))
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    args = parser.parse_args(argv)
    try:
        text = render(load_sizes(args.sizes), buffer_subckt(args.buffer))
    except (SizesError, OSError) as error:
        print(f"abbuf.lcdbias: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out} ({sum(1 for line in text.splitlines() if line.startswith('X'))} instances)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
