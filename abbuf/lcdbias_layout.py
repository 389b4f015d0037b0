"""Writes the Magic script that lays out lcdbias around two lcdbuf cells from the committed sizes.

The rppd segments are straight bars in one row inside their own VSS tap ring, joined end to end by
Metal2 straps in ladder order, so that every unit ends at the bottom of the row when a unit has an even
count of segments. The switches and the HALF inverter form a small block that abbuf.layout plans with its
own rings, and block, ladder and a Metal3 channel between them stand in a column right of the two lcdbuf
instances. A channel above the buffers joins everything on Metal3 tracks and Metal4 risers, which go on
to the top edge for the five ports.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from abbuf import layout, lcdbias
from abbuf.layout import (ENDCAP, GRID, PIN_LENGTH, TAP, TRACK_MIN_LENGTH, TRACK_SPACE, TRACK_WIDTH,
                          TRUNK_SPACE, TRUNK_WIDTH, VIA_HALF, LayoutError, microns, rect)
from abbuf.netlist import SizesError

CELL = lcdbias.CELL
LADDER_CELL = f"{CELL}_ladder"
SWITCH_CELL = f"{CELL}_switches"
BUFFER_PORTS = ("VLCD", "VSS", "INP", "INN", "OUT")
DEFAULT_MAG_DIR = "build/mag"
DEFAULT_GDS = f"build/gds/{CELL}.gds"

# rppd as sg13g2::rppd draws it with bar 0, from the lower-left corner of its poly
HEAD = 430
PAD_CENTRE = 190
PAD_INSET = 70
PAD_HEIGHT = 370
# Bars this close overlap their pSD, SalBlock and EXTBlock, which merge into one field. Separate cells
# any further apart would need 0.42 um of SalBlock space (Sal.b).
BAR_SPACE = 350
LADDER_GAP = 1000

# floorplan
BLOCK_GAP = 3000
CHANNEL_GAP = 1000
SUPPLY_WIDTH = 3000
OUTPUT_WIDTH = 1000
VIA_PITCH = 500
VIA_INSET = 100
# Metal3 lanes of the channels keep M3.e: beside a line wider than 0.39 um, over a parallel run of more than
# 1.0 um, the space is at least 0.24 um. Lanes of a channel run side by side, so every pair counts.
WIDE_LINE = 390
WIDE_SPACE = 240

PORT_USE = {"VLCD": ("inout", "power"), "VSS": ("inout", "ground"),
            "V1": ("output", "signal"), "V2": ("output", "signal")}


@dataclass
class Enclosure(layout.Region):
    """A tap ring of a given outer width with no rows inside, drawn by abbuf.layout.region_lines."""

    span: int = 0

    @property
    def width(self):
        return self.span


@dataclass
class Buffer:
    """lcdbuf as its .mag file holds it: bounding box and port labels, in nm of its own coordinates."""

    bbox: tuple
    pins: dict


def read_buffer(path):
    """Bounding box and Metal4 port labels of the built lcdbuf.mag."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist; build it first with make build/mag/lcdbuf.mag")
    unit = 10
    section = None
    boxes, pins = [], {}
    transform = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            unit = 10 * int(words[1]) / int(words[2])
        elif words[0] == "<<":
            section = words[1]
        elif words[0] == "rect" and section != "checkpaint":
            boxes.append(tuple(int(v) for v in words[1:5]))
        elif words[0] == "transform":
            transform = [int(v) for v in words[1:7]]
        elif words[0] == "box" and transform is not None:
            a, b, c, d, e, f = transform
            x1, y1, x2, y2 = (int(v) for v in words[1:5])
            xs = [a * x + b * y + c for x in (x1, x2) for y in (y1, y2)]
            ys = [d * x + e * y + f for x in (x1, x2) for y in (y1, y2)]
            boxes.append((min(xs), min(ys), max(xs), max(ys)))
            transform = None
        elif words[0] in ("rlabel", "flabel") and section == "labels":
            numbers = [word for word in words[2:] if re.fullmatch(r"-?\d+", word)]
            if words[-1] in BUFFER_PORTS and words[1] == "metal4":
                pins[words[-1]] = tuple(int(v) for v in numbers[:4])
    if not boxes:
        raise LayoutError(f"{path} holds no geometry")
    missing = [port for port in BUFFER_PORTS if port not in pins]
    if missing:
        raise LayoutError(f"{path} has no Metal4 label for {', '.join(missing)}")
    bbox = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def nm(values):
        return tuple(round(v * unit) for v in values)

    return Buffer(nm(bbox), {port: nm(box) for port, box in pins.items()})


@dataclass
class Bar:
    name: str
    x: int
    bottom_net: str
    top_net: str


@dataclass
class Ladder:
    """The rppd row in its own coordinates, the ring's outer lower-left corner at the origin."""

    width: int
    length: int
    bars: list
    ring: Enclosure
    straps: list
    drops: dict
    tie: tuple

    @property
    def height(self):
        return self.ring.top

    @property
    def poly_bottom(self):
        return TAP + LADDER_GAP

    @property
    def poly_top(self):
        return self.poly_bottom + self.length + 2 * HEAD


def nanometres(value_um, what, step=10):
    value = round(value_um * 1000)
    if value % step or abs(value - value_um * 1000) > 0.5:
        raise LayoutError(f"{what} = {value_um:g} um is not on the {step} nm grid")
    return value


def plan_ladder(sizes, outside):
    """Bars in ladder order from VSS, left to right, with their straps and the drops of the nets in `outside`."""
    size = sizes["ladder"]
    if size["segments"] % 2:
        raise LayoutError(f"ladder.segments = {size['segments']} is odd, so the unit ends would alternate "
                          "between the top and the bottom of the row (the layout needs an even count)")
    width = nanometres(size["w"], "ladder.w")
    length = nanometres(size["l"], "ladder.l")
    pitch = width + BAR_SPACE
    segments = lcdbias.ladder(sizes)

    bars = []
    for index, (name, upper, lower, _, _) in enumerate(segments):
        x = TAP + LADDER_GAP + index * pitch
        bottom, top = (lower, upper) if index % 2 == 0 else (upper, lower)
        bars.append(Bar(name, x, bottom, top))

    poly_bottom = TAP + LADDER_GAP
    poly_top = poly_bottom + length + 2 * HEAD
    ends = {"bottom": poly_bottom + PAD_CENTRE, "top": poly_top - PAD_CENTRE}

    # straps, alternately top and bottom
    straps = []
    nodes = {bars[0].bottom_net: (bars[0].x + width // 2, ends["bottom"])}
    for left, right in zip(bars, bars[1:]):
        end = "top" if left.top_net == right.top_net else "bottom"
        net = left.top_net if end == "top" else left.bottom_net
        y = ends[end]
        straps.append((net, (left.x + PAD_INSET, y - PAD_HEIGHT // 2, right.x + width - PAD_INSET,
                             y + PAD_HEIGHT // 2)))
        nodes[net] = (GRID * round((left.x + right.x + width) / 2 / GRID), y)
    last = bars[-1]
    if len(bars) % 2:
        nodes[last.top_net] = (last.x + width // 2, ends["top"])
    else:
        nodes[last.bottom_net] = (last.x + width // 2, ends["bottom"])

    drops = {}
    for net in outside:
        x, y = nodes[net]
        if y != ends["bottom"]:
            raise LayoutError(f"ladder net {net} ends at the top of the row")
        drops[net] = (x, y)

    span = 2 * (TAP + LADDER_GAP) + (len(bars) - 1) * pitch + width
    height = 2 * (TAP + LADDER_GAP) + length + 2 * HEAD
    ring = Enclosure("nmos", layout.SUBSTRATE, [], 0, height, span)
    tie = (drops[layout.SUBSTRATE][0], TAP // 2)
    return Ladder(width, length, bars, ring, straps, drops, tie)


@dataclass
class Lane:
    net: str
    width: int
    left: int = 0
    right: int = 0
    y: int = 0


@dataclass
class Riser:
    """A Metal4 vertical and the lanes that it joins with vias on the way."""

    net: str
    x: int
    width: int
    low: int
    high: int
    lands: list = field(default_factory=list)

    @property
    def left(self):
        return self.x - self.width // 2

    @property
    def right(self):
        return self.x + self.width // 2


@dataclass
class Plan:
    buffer: Buffer
    ladder: Ladder
    switches: layout.Plan
    origins: dict
    low_lanes: list
    main_lanes: list
    drops: list
    risers: list
    pins: dict
    bbox: tuple

    @property
    def area_um2(self):
        x1, y1, x2, y2 = self.bbox
        return (x2 - x1) * (y2 - y1) / 1e6


def lane_space(below, above):
    """The space between two neighbouring lanes: WIDE_SPACE where either is wider than WIDE_LINE (M3.e)."""
    return WIDE_SPACE if max(below.width, above.width) > WIDE_LINE else TRACK_SPACE


def stack(lanes, bottom):
    """Sets the lanes from `bottom` up, each lane_space above the last, and returns the top of the last one."""
    cursor = bottom
    for index, lane in enumerate(lanes):
        if index:
            cursor += lane_space(lanes[index - 1], lane)
        lane.y = cursor + lane.width // 2
        cursor += lane.width
    return cursor


def free_x(width, preferred, blockers, low, high):
    """The x nearest `preferred` where a Metal4 vertical of `width` from low to high clears every blocker."""
    candidates = {preferred}
    for riser in blockers:
        candidates.add(riser.left - TRUNK_SPACE - (width + 1) // 2)
        candidates.add(riser.right + TRUNK_SPACE + (width + 1) // 2)
    for x in sorted(candidates, key=lambda value: (abs(value - preferred), value)):
        x = GRID * round(x / GRID)
        if all(riser.high + TRUNK_SPACE <= low or riser.low - TRUNK_SPACE >= high
               or riser.right + TRUNK_SPACE <= x - width // 2 or riser.left - TRUNK_SPACE >= x + width // 2
               for riser in blockers):
            return x
    raise LayoutError(f"no room for a {microns(width)} um Metal4 vertical")


def check_risers(risers):
    for first_index, first in enumerate(risers):
        for second in risers[first_index + 1:]:
            if first.net == second.net:
                continue
            apart_x = first.right + TRUNK_SPACE <= second.left or second.right + TRUNK_SPACE <= first.left
            apart_y = first.high + TRUNK_SPACE <= second.low or second.high + TRUNK_SPACE <= first.low
            if not (apart_x or apart_y):
                raise LayoutError(f"Metal4 of {first.net} at x = {microns(first.x)} um and of {second.net} at "
                                  f"x = {microns(second.x)} um would touch")


def plan(sizes, buffer):
    devices = lcdbias.devices(sizes)
    switch_nets = {net for device in devices for _, net in device.pins}
    ladder_nets = {net for segment in lcdbias.ladder(sizes) for net in segment[1:3]}
    buffer_inputs = {source for _, source, _ in lcdbias.BUFFERS}
    supplies = lcdbias.PORTS[:2]

    # nets leaving the switch block
    outside = [net for net in lcdbias.PORTS if net in switch_nets]
    outside += sorted(net for net in switch_nets - set(outside) if net in ladder_nets or net in buffer_inputs)
    switches = layout.plan(devices, SWITCH_CELL, tuple(outside), pairs=())
    tapped = [net for net in outside if net in ladder_nets]
    for supply in supplies:
        if supply not in tapped:
            raise LayoutError(f"no switch device reaches {supply}, so the ladder has no way out on it")
    ladder = plan_ladder(sizes, tapped)

    # buffers, then the column
    bx1, by1, bx2, by2 = buffer.bbox
    buffer_width, buffer_height = bx2 - bx1, by2 - by1
    origins = {"XBUF1": (-bx1, -by1), "XBUF2": (buffer_width + BLOCK_GAP - bx1, -by1)}
    column = 2 * (buffer_width + BLOCK_GAP)
    sx1, sy1, sx2, sy2 = switches.bbox
    origins["XSWITCHES"] = (column - sx1, -sy1)

    # lower channel
    low_lanes = [Lane(net, TRACK_WIDTH) for net in tapped]
    lanes_top = stack(low_lanes, sy2 - sy1 + CHANNEL_GAP)
    ladder_y = GRID * -(-(lanes_top + CHANNEL_GAP) // GRID)
    origins["XLADDER"] = (column, ladder_y)
    low = {lane.net: lane for lane in low_lanes}
    drops = [(net, column + x, ladder_y + y) for net, (x, y) in ladder.drops.items()]

    # risers
    switch_risers = []
    switch_x, switch_y = origins["XSWITCHES"]
    for net in outside:
        top = switch_y + switches.trunk_spans[net][1]
        switch_risers.append(Riser(net, switch_x + switches.trunks[net], TRUNK_WIDTH, top, top))
    buffer_risers = []
    for name, source, out in lcdbias.BUFFERS:
        ox, oy = origins[name]
        nets = {"VLCD": supplies[0], "VSS": supplies[1], "INP": source, "INN": out, "OUT": out}
        for port in BUFFER_PORTS:
            x1, _, x2, y2 = buffer.pins[port]
            buffer_risers.append(Riser(nets[port], ox + (x1 + x2) // 2, x2 - x1, oy + y2, oy + y2))
    risers = switch_risers + buffer_risers

    # A net gets a track in the upper channel where two of its risers meet. The supplies always get one,
    # since their wide port stubs leave from it.
    upward = [riser for riser in risers if riser.net not in tapped or riser.net in supplies]
    counts = {}
    for riser in upward:
        counts[riser.net] = counts.get(riser.net, 0) + 1
    widths = {net: TRACK_WIDTH for net, count in counts.items() if count > 1}
    widths.update({out: OUTPUT_WIDTH for _, _, out in lcdbias.BUFFERS if out in widths})
    widths.update({net: SUPPLY_WIDTH for net in supplies})
    main_lanes = [Lane(net, widths[net]) for net in sorted(widths, key=lambda net: (widths[net], net))]
    channel_bottom = max(buffer_height, ladder_y + ladder.height) + CHANNEL_GAP
    top = stack(main_lanes, channel_bottom) + CHANNEL_GAP
    main = {lane.net: lane for lane in main_lanes}

    for riser in switch_risers:
        if riser.net in tapped:
            riser.lands.append(low[riser.net])
    for riser in upward:
        if riser.net in main:
            riser.lands.append(main[riser.net])

    # port stubs
    pins = {}
    for port in lcdbias.PORTS:
        own = [riser for riser in upward if riser.net == port]
        if port not in supplies and own:
            pins[port] = max(own, key=lambda riser: (riser.width, -riser.x))
            pins[port].high = top
    missing = [port for port in lcdbias.PORTS if port not in pins and port not in supplies]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} reach no block")
    for riser in risers:
        if riser.high != top:
            if not riser.lands:
                raise LayoutError(f"{riser.net} at x = {microns(riser.x)} um leads nowhere")
            riser.high = max(lane.y + max(ENDCAP, lane.width // 2) for lane in riser.lands)
    for port in supplies:
        lane = main[port]
        low_end = lane.y - lane.width // 2
        x = free_x(SUPPLY_WIDTH, column + ladder.ring.width // 2, risers, low_end, top)
        pins[port] = Riser(port, x, SUPPLY_WIDTH, low_end, top, [lane])
        risers.append(pins[port])
    check_risers(risers)

    # tracks span their landings
    for lane in low_lanes + main_lanes:
        edges = [(riser.x, max(ENDCAP, riser.width // 2)) for riser in risers if lane in riser.lands]
        if lane in low_lanes:
            edges += [(x, ENDCAP) for net, x, _ in drops if net == lane.net]
        if len(edges) < 2:
            raise LayoutError(f"{lane.net} has one connection only in its channel")
        lane.left = min(x - reach for x, reach in edges)
        lane.right = max(max(x + reach for x, reach in edges), lane.left + TRACK_MIN_LENGTH)

    right = column + max(ladder.ring.width, sx2 - sx1)
    return Plan(buffer, ladder, switches, origins, low_lanes, main_lanes, drops, risers,
                {port: pins[port] for port in lcdbias.PORTS}, (0, 0, right, top))


def via_grid(kind, box):
    """Vias of one kind filling the overlap box of two metals, at least one in its middle."""
    x1, y1, x2, y2 = box
    lines = []
    centres = []
    for low, high in ((x1, x2), (y1, y2)):
        count = max(1, (high - low - 2 * VIA_INSET - 2 * VIA_HALF) // VIA_PITCH + 1)
        first = (low + high) // 2 - (count - 1) * VIA_PITCH // 2
        centres.append([GRID * round((first + i * VIA_PITCH) / GRID) for i in range(count)])
    for x in centres[0]:
        for y in centres[1]:
            lines.append(rect(kind, (x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)))
    return lines


def ladder_lines(ladder):
    lines = ["# rppd bars in ladder order from VSS"]
    for bar in ladder.bars:
        lines.append(f"device {bar.name} rppd {microns(bar.x)} {microns(ladder.poly_bottom)} "
                     f"w {microns(ladder.width)} l {microns(ladder.length)} m 1 nx 1 guard 0 bar 0 doports 0")
    lines += ["", "# straps between neighbours"]
    lines += [rect("m2", box) for _, box in ladder.straps]
    lines += ["", "# ring, tied to the VSS end of the first bar"]
    lines += layout.region_lines(ladder.ring, [])
    lines += [rect("m2", (x - VIA_HALF, 0, x + VIA_HALF, y)) for x, y in ladder.drops.values()]
    lines += layout.via_lines("tie", *ladder.tie)
    lines.append("")
    return lines


def place(instance, cell, origin):
    x, y = origin
    return [f"getcell {cell} child 0 0 parent {microns(x)}um {microns(y)}um", f"identify {instance}"]


def top_lines(top_plan):
    ladder_y = top_plan.origins["XLADDER"][1]
    lines = ["# ladder ends down to the lower channel"]
    lanes = {lane.net: lane for lane in top_plan.low_lanes}
    vias = []
    for net, x, _ in top_plan.drops:
        lane = lanes[net]
        lines.append(rect("m2", (x - VIA_HALF, lane.y - ENDCAP, x + VIA_HALF, ladder_y + TAP)))
        vias += [rect("via2", (x - VIA_HALF, lane.y - VIA_HALF, x + VIA_HALF, lane.y + VIA_HALF))]
    lines += ["", "# Metal3 tracks"]
    for lane in top_plan.low_lanes + top_plan.main_lanes:
        half = lane.width // 2
        lines.append(rect("m3", (lane.left, lane.y - half, lane.right, lane.y + half)))
    lines += ["", "# Metal4 risers and port stubs"]
    for riser in top_plan.risers:
        lines.append(rect("m4", (riser.left, riser.low, riser.right, riser.high)))
        for lane in riser.lands:
            vias += via_grid("via3", (riser.left, lane.y - lane.width // 2, riser.right, lane.y + lane.width // 2))
    lines += ["", "# vias"] + vias + [""]
    return lines


def tcl(top_plan, source="abbuf.lcdbias_layout", mag_dir=DEFAULT_MAG_DIR, gds_path=DEFAULT_GDS):
    own = (CELL, LADDER_CELL, SWITCH_CELL)
    lines = layout.header(source)

    # Magic would load a stale copy of a cell that is still on disk, and the generators must not reuse a
    # name of lcdbuf's devices, so the old cells go first and lcdbuf is loaded before anything is drawn.
    lines += [
        "set top [pwd]",
        f"file mkdir {mag_dir} {Path(gds_path).parent}",
        f"cd {mag_dir}",
        "if {![file exists lcdbuf.mag]} {",
        f"    puts stderr \"abbuf.lcdbias_layout: {mag_dir}/lcdbuf.mag does not exist\"",
        "    exit 1",
        "}",
        f"foreach cell {{{' '.join(own)}}} {{ file delete -force $cell.mag }}",
        "",
        f"load {CELL} -silent",
        "cellname delete (UNNAMED)",
    ]
    for name, _, _ in lcdbias.BUFFERS:
        lines += place(name, "lcdbuf", top_plan.origins[name])
    lines += ["", f"load {SWITCH_CELL} -silent"]
    lines += layout.body_lines(top_plan.switches)
    lines += [f"load {LADDER_CELL} -silent"]
    lines += ladder_lines(top_plan.ladder)
    lines += [f"load {CELL}"]
    lines += place("XSWITCHES", SWITCH_CELL, top_plan.origins["XSWITCHES"])
    lines += place("XLADDER", LADDER_CELL, top_plan.origins["XLADDER"])
    lines.append("")
    lines += top_lines(top_plan)

    lines.append("# ports")
    pins = {}
    for port, riser in top_plan.pins.items():
        pins[port] = (riser.left, riser.high - PIN_LENGTH, riser.right, riser.high)
    lines += layout.port_lines(lcdbias.PORTS, pins, uses=PORT_USE)
    lines += [
        "",
        "select top cell",
        f"gds write [file join $top {gds_path}]",
        "# writeall force without names would rewrite lcdbuf and its devices as well",
        f"set written [list {' '.join(own)}]",
        "set theirs [cellname list children lcdbuf]",
        f"foreach cell [concat [cellname list children {LADDER_CELL}] [cellname list children {SWITCH_CELL}]] {{",
        "    if {[lsearch -exact $theirs $cell] < 0 && [lsearch -exact $written $cell] < 0} { lappend written $cell }",
        "}",
        "writeall force {*}$written",
        "cd $top",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.lcdbias_layout", description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", default=str(lcdbias.DEFAULT_SIZES))
    parser.add_argument("--out", default=f"build/layout/{CELL}.tcl")
    parser.add_argument("--mag-dir", default=DEFAULT_MAG_DIR)
    parser.add_argument("--gds", default=DEFAULT_GDS)
    args = parser.parse_args(argv)

    try:
        sizes = lcdbias.load_sizes(args.sizes)
        buffer = read_buffer(Path(args.mag_dir) / "lcdbuf.mag")
        top_plan = plan(sizes, buffer)
    except (LayoutError, SizesError, OSError) as error:
        print(f"abbuf.lcdbias_layout: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(tcl(top_plan, source=f"abbuf.lcdbias_layout from {args.sizes}", mag_dir=args.mag_dir,
                       gds_path=args.gds))
    x1, y1, x2, y2 = top_plan.bbox
    print(f"abbuf.lcdbias_layout: {len(top_plan.ladder.bars)} rppd bars and "
          f"{sum(len(row.members) for row in top_plan.switches.rows)} switch devices around two lcdbuf, "
          f"{microns(x2 - x1)} x {microns(y2 - y1)} um = {top_plan.area_um2:.0f} um2, wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
