"""Writes the Magic script that lays out lcdbuf from the committed sizes.

Every device is drawn by the kit's generator. Devices on one well and bulk net (NMOS on the substrate,
PMOS by bulk net) are packed into rows inside one tap ring with a rung between each two rows, and the
input pairs become common-centroid arrays over two rows with dummies at the row ends. Drains and
sources drop on Metal2 to Metal3 tracks in the channel below their row, gates rise to tracks in the
channel above, and every net with tracks in more than one channel, or on a port, is joined by a Metal4
trunk. All coordinates are computed here in integer nanometres, and Magic only paints them.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from abbuf import netlist

GENERATORS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
# shortest gate the kit allows for each model, in nm
MIN_LENGTH = {"sg13_hv_nmos": 450, "sg13_hv_pmos": 400}
PORTS = ("VLCD", "VSS", "INP", "INN", "OUT")
PAIR_GROUPS = ("input_p", "input_n")
SUBSTRATE = "VSS"
WELL_SUPPLY = "VLCD"
GRID = 5

# generator geometry (viagate 0, conn_gates 1, topc 1, botc 0, guard 0)
COLUMN_PITCH_ADD = 380
DIFF_EDGE = 150
POLY_BELOW = 180
GATE_CONTACT_ABOVE = 220
POLY_ABOVE = 370
STRIP_INSET = 30
COLUMN_M1_WIDTH = 300
# The generator's contact column is 140 nm shorter than the finger (0.26 um of Metal1 on a 0.4 um PMOS finger).
COLUMN_M1_SHORTER = 140
COLUMN_M1_BELOW_STRIP = 40
MIN_M1_AREA = 90000
GATE_TO_COLUMN = 190
NWELL_MARGIN = 620

# rows and rings
TAP = 340
TAP_CONTACT_INSET = 90
RING_GAP = 350
DEVICE_GAP = 340
NWELL_OVER_TAP = 620
NWELL_TO_TIE = 620
NWELL_SPACE_OTHER_NET = 1800

# routing
VIA_HALF = 100
ENDCAP = 145
TRACK_WIDTH = 200
TRACK_SPACE = 220
TRACK_MIN_LENGTH = 800
HALF_GAP = 320
TRUNK_WIDTH = 200
TRUNK_SPACE = 300
WIDE_NETS = {"OUT": 1000}
WIDE_TRUNKS = {"OUT": 2000}
PIN_LENGTH = 2000
WIDTH_STEP = 2000
NEW_ROW_COST = 1500


class LayoutError(ValueError):
    pass


def microns(value_nm):
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


@dataclass
class Footprint:
    """One device as the kit's generator draws it, in coordinates from its core's lower-left corner.

    The core spans the diffusion in x and the poly in y, and a PMOS adds its own n-well around it.
    """

    name: str
    model: str
    flavour: str
    nets: dict
    finger_w: int
    length: int
    fingers: int
    group: str = ""

    @property
    def width(self):
        return self.fingers * (self.length + COLUMN_PITCH_ADD) + 2 * DIFF_EDGE

    @property
    def height(self):
        return self.finger_w + POLY_BELOW + POLY_ABOVE

    @property
    def margin(self):
        return NWELL_MARGIN if self.flavour == "pmos" else 0

    def columns(self):
        """Source and drain contact columns as (x, terminal), drain first as the generator draws them."""
        pitch = self.length + COLUMN_PITCH_ADD
        return [(DIFF_EDGE + i * pitch, "d" if i % 2 == 0 else "s") for i in range(self.fingers + 1)]

    def gate_point(self):
        finger = self.fingers // 2
        pitch = self.length + COLUMN_PITCH_ADD
        x = DIFF_EDGE + finger * pitch + GATE_TO_COLUMN + self.length // 2
        return x, POLY_BELOW + self.finger_w + GATE_CONTACT_ABOVE

    def strip_top(self):
        return POLY_BELOW + self.finger_w - STRIP_INSET

    def column_pad(self):
        """Height of the Metal1 that a narrow finger's contact columns need for the minimum area, or 0."""
        if COLUMN_M1_WIDTH * (self.finger_w - COLUMN_M1_SHORTER) >= MIN_M1_AREA:
            return 0
        return GRID * math.ceil(MIN_M1_AREA / COLUMN_M1_WIDTH / GRID) + GRID

    def magic_box(self):
        """Magic's bounding box of the generated cell, relative to the core: a PMOS adds its n-well."""
        if self.flavour == "pmos":
            return (-NWELL_MARGIN, POLY_BELOW - NWELL_MARGIN,
                    self.width + NWELL_MARGIN, POLY_BELOW + self.finger_w + NWELL_MARGIN)
        return 0, 0, self.width, self.height

    def magic_origin(self):
        return self.magic_box()[:2]

    def generator_params(self):
        return (f"w {microns(self.finger_w)} l {microns(self.length)} nf {self.fingers} m 1 guard 0 "
                "topc 1 botc 0 viagate 0 conn_gates 1 doports 0")


def footprint(device):
    if device.model not in GENERATORS:
        raise LayoutError(f"{device.name}: model {device.model!r} has no layout generator "
                          f"(known: {', '.join(sorted(GENERATORS))})")
    for key in ("w", "l", "ng", "m"):
        if key not in device.params:
            raise LayoutError(f"{device.name}: missing size {key!r}")
    nets = dict(device.pins)
    if set(nets) != {"d", "g", "s", "b"}:
        raise LayoutError(f"{device.name}: pins must be d g s b, got {' '.join(nets)}")
    if int(device.params["m"]) != 1:
        raise LayoutError(f"{device.name}: m = {device.params['m']}, only m = 1 is laid out")
    fingers = int(device.params["ng"])
    if fingers < 1:
        raise LayoutError(f"{device.name}: ng = {fingers}")
    total_w = float(device.params["w"])
    length_um = float(device.params["l"])

    # the generator centres each finger and gate, so both are drawn on a 10 nm grid, and LVS
    # allows 1% on W and L
    finger_w = 10 * round(total_w * 100 / fingers)
    if finger_w < 300 or abs(finger_w * fingers / 1000 - total_w) > 0.005 * total_w:
        raise LayoutError(f"{device.name}: w = {total_w} um over {fingers} fingers "
                          f"gives no finger width on the 10 nm grid within 0.5% (0.3 um at least)")
    length = 10 * round(length_um * 100)
    shortest = MIN_LENGTH[device.model]
    if length < shortest or abs(length / 1000 - length_um) > 0.001 * length_um:
        raise LayoutError(f"{device.name}: l = {length_um} um is not on the 10 nm grid within 0.1% "
                          f"({microns(shortest)} um at least)")
    return Footprint(device.name, device.model, GENERATORS[device.model], nets, finger_w, length,
                     fingers, device.group)


def matched_array(pair, dummies=True):
    """Two equal devices as a common-centroid array over two rows, A B over B A.

    Each device is split into two instances of half its fingers (an odd count is drawn as twice as
    many fingers of half the width), which LVS merges back. A dummy of one finger, every terminal
    on the bulk, closes each end of each row.
    """
    first, second = pair
    for item in pair:
        if (item.model, item.finger_w, item.length, item.fingers, item.nets["b"]) != \
                (first.model, first.finger_w, first.length, first.fingers, first.nets["b"]):
            raise LayoutError(f"{first.name} and {item.name} are a matched pair but differ in model, "
                              "size or bulk")
    fingers, finger_w = first.fingers, first.finger_w
    if fingers % 2:
        fingers, finger_w = 2 * fingers, finger_w // 2
        if finger_w < 300 or finger_w % 10:
            raise LayoutError(f"{first.name}: an odd ng = {first.fingers} cannot be split into halves")
    half = fingers // 2

    def part(item, suffix):
        return Footprint(f"{item.name}_{suffix}", item.model, item.flavour, item.nets, finger_w,
                         item.length, half, item.group)

    def dummy(index):
        bulk = first.nets["b"]
        nets = {"d": bulk, "g": bulk, "s": bulk, "b": bulk}
        return Footprint(f"DUMMY_{first.name}_{index}", first.model, first.flavour, nets, finger_w,
                         first.length, 1, first.group)

    lower = [part(first, "a"), part(second, "a")]
    upper = [part(second, "b"), part(first, "b")]
    if dummies:
        lower = [dummy(1)] + lower + [dummy(2)]
        upper = [dummy(3)] + upper + [dummy(4)]
    return lower, upper


@dataclass
class Row:
    members: list
    y: int = 0
    placements: list = field(default_factory=list)

    @property
    def inner_width(self):
        return sum(f.width for f in self.members) + DEVICE_GAP * (len(self.members) - 1)

    @property
    def height(self):
        return max(f.height for f in self.members)

    def place(self, y):
        self.y = y
        self.placements = []
        cursor = TAP + RING_GAP
        for member in self.members:
            self.placements.append((member, cursor, y))
            cursor += member.width + DEVICE_GAP

    def gates(self):
        """Gate vias as (net, x, y)."""
        points = []
        for member, x, y in self.placements:
            gate_x, gate_y = member.gate_point()
            points.append((member.nets["g"], x + gate_x, y + gate_y))
        return points

    def columns(self):
        """Source and drain strips as (net, x, y of the strip top)."""
        points = []
        for member, x, y in self.placements:
            for column_x, terminal in member.columns():
                points.append((member.nets[terminal], x + column_x, y + member.strip_top()))
        return points


@dataclass
class Region:
    """Rows on one well and bulk net inside one tap ring, with a tap rung between each two rows."""

    flavour: str
    bulk: str
    rows: list
    bottom: int = 0
    top: int = 0

    @property
    def well(self):
        return self.flavour == "pmos"

    @property
    def width(self):
        return max(row.inner_width for row in self.rows) + 2 * (TAP + RING_GAP)

    def strips(self, rungs):
        """Ring and rungs as tap rectangles; the ring spans bottom to top."""
        x2 = self.width
        boxes = [(0, self.bottom, x2, self.bottom + TAP), (0, self.top - TAP, x2, self.top),
                 (0, self.bottom, TAP, self.top), (x2 - TAP, self.bottom, x2, self.top)]
        boxes += [(0, y - TAP // 2, x2, y + TAP // 2) for y in rungs]
        return boxes

    def tie(self):
        """Where the ring meets its Metal2: the top-left corner."""
        return TAP // 2, self.top - TAP // 2


def regions(footprints):
    """Devices grouped by well: NMOS on the substrate, PMOS by bulk net."""
    groups = {}
    for item in footprints:
        bulk = item.nets["b"]
        if item.flavour == "nmos" and bulk != SUBSTRATE:
            raise LayoutError(f"{item.name}: NMOS bulk is {bulk}, but the only p-region is the "
                              f"substrate ({SUBSTRATE})")
        groups.setdefault((item.flavour, bulk), []).append(item)
    # n-wells on other nets first, then the substrate, then the supply well, so the substrate
    # region keeps two of the wide well-to-well gaps apart
    rank = {("nmos", SUBSTRATE): 1, ("pmos", WELL_SUPPLY): 2}
    order = sorted(groups, key=lambda key: (rank.get(key, 0), key[1]))
    return [(key, groups[key]) for key in order]


def pack_rows(members, row_width, arrays=()):
    """Matched arrays first, two rows each, then first-fit-decreasing shelves: tallest devices
    first, each into the first row with room."""
    rows = [Row(list(row)) for array in arrays for row in array]
    for item in sorted(members, key=lambda f: (-f.height, -f.width, f.name)):
        # the row it raises least, against a new row with its channel
        best, cost = None, item.height + NEW_ROW_COST
        for row in rows:
            if row.inner_width + DEVICE_GAP + item.width <= row_width:
                raised = max(0, item.height - row.height)
                if raised < cost:
                    best, cost = row, raised
        if best is None:
            rows.append(Row([item]))
        else:
            best.members.append(item)
    return rows


def split(item, row_width):
    """A device wider than a row, as the fewest equal parallel instances that fit (LVS merges them)."""
    if item.width <= row_width or item.fingers == 1:
        return [item]
    for parts in range(2, item.fingers + 1):
        if item.fingers % parts:
            continue
        fingers = item.fingers // parts
        piece = Footprint(item.name, item.model, item.flavour, item.nets, item.finger_w, item.length,
                          fingers, item.group)
        if piece.width <= row_width or parts == item.fingers:
            return [Footprint(f"{item.name}_{index}", item.model, item.flavour, item.nets,
                              item.finger_w, item.length, fingers, item.group)
                    for index in range(1, parts + 1)]
    return [item]


def pack(footprints, row_width, arrays=()):
    footprints = [piece for item in footprints for piece in split(item, row_width)]
    packed = []
    for (flavour, bulk), members in regions(footprints):
        own = [array for array in arrays if array[0][0].nets["b"] == bulk
               and array[0][0].flavour == flavour]
        arrayed = {id(item) for array in own for row in array for item in row}
        rest = [item for item in members if id(item) not in arrayed]
        packed.append(Region(flavour, bulk, pack_rows(rest, row_width, own)))
    return packed


@dataclass
class Track:
    net: str
    left: int
    right: int
    y: int = 0
    width: int = TRACK_WIDTH


@dataclass
class Channel:
    """The space below row `index` (and above row index - 1): tracks for the row below's gates in the
    lower half, for the row above's drains and sources in the upper half, and the taps between."""

    index: int
    lower: list = field(default_factory=list)
    upper: list = field(default_factory=list)
    bottom: int = 0
    top: int = 0
    rung: int = None


def left_edge(spans):
    """Greedy left-edge packing of (net, left, right, width) into lanes; a wide net keeps its lane."""
    lanes = []
    for span in sorted(spans, key=lambda s: (s[1], s[2], s[0])):
        net, left, right, width = span
        for lane in lanes:
            last = lane[-1]
            if width == TRACK_WIDTH and last[3] == TRACK_WIDTH and last[2] + TRACK_SPACE <= left:
                lane.append(span)
                break
        else:
            lanes.append([span])
    return lanes


def lanes_height(lanes):
    return sum(max(track.width for track in lane) + TRACK_SPACE for lane in lanes)


@dataclass
class Plan:
    cell: str
    ports: tuple
    regions: list
    rows: list
    channels: list
    trunks: dict
    trunk_spans: dict
    vias: list
    verticals: list
    tracks: list
    bbox: tuple

    @property
    def area_um2(self):
        x1, y1, x2, y2 = self.bbox
        return (x2 - x1) * (y2 - y1) / 1e6


def plan(devices, cell="lcdbuf", ports=PORTS, row_width=None, pairs=PAIR_GROUPS, dummies=True):
    """Places and routes the cell; without a row width it tries a range and keeps the smallest box.

    Each size group named in `pairs` that holds exactly two devices is drawn as a matched array.
    """
    footprints = [footprint(device) for device in devices]
    arrays = []
    for group in pairs:
        pair = sorted((item for item in footprints if item.group == group), key=lambda f: f.name)
        if len(pair) == 2:
            arrays.append(matched_array(pair, dummies))
            footprints = [item for item in footprints if item.group != group]
            footprints += [item for row in arrays[-1] for item in row]
    if not footprints:
        raise LayoutError(f"{cell}: no devices")
    names = [f.name for f in footprints]
    duplicates = sorted({n for n in names if names.count(n) > 1})
    if duplicates:
        raise LayoutError(f"{cell}: device names used twice: {', '.join(duplicates)}")
    nets = {net for f in footprints for net in f.nets.values()}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise LayoutError(f"{cell}: ports {', '.join(missing)} reach no device")
    if row_width is not None:
        return route(cell, ports, pack(footprints, row_width, arrays))

    # the narrowest row holds the widest device that cannot be split into parallel fingers
    widest = max(min(split(item, 0), key=lambda piece: piece.width).width for item in footprints)
    widest = max([widest] + [sum(f.width for f in row) + DEVICE_GAP * (len(row) - 1)
                             for array in arrays for row in array])
    total = sum(f.width * f.height for f in footprints)
    start = max(widest, int(math.sqrt(total)) // 2)
    best = None
    for width in range(start, 4 * start + WIDTH_STEP, WIDTH_STEP):
        for centred in (True, False):
            candidate = route(cell, ports, pack(footprints, width, arrays), centred)
            if best is None or candidate.area_um2 < best.area_um2:
                best = candidate
    return best


def separation(lower, upper):
    """Space between the lower region's top strip and the upper region's bottom strip."""
    if lower.well and upper.well:
        return 2 * NWELL_OVER_TAP + NWELL_SPACE_OTHER_NET
    if lower.well or upper.well:
        return NWELL_OVER_TAP + NWELL_TO_TIE
    return 0


def route(cell, ports, regions, centred=True):
    rows = [row for region in regions for row in region.rows]
    region_of = [region for region in regions for _ in region.rows]
    for row in rows:
        row.place(0)

    # terminals by channel half: gates and a region's ring rise, drains and sources drop
    rising = {i: rows[i].gates() for i in range(len(rows))}
    for region in regions:
        last = rows.index(region.rows[-1])
        tie_x, _ = region.tie()
        rising[last] = [(region.bulk, tie_x, 0)] + rising[last]
    dropping = {i: rows[i].columns() for i in range(len(rows))}

    # a trunk for every net with tracks in more than one channel half, and for every port
    halves = {}
    for i in range(len(rows)):
        for net, _, _ in dropping[i]:
            halves.setdefault(net, set()).add((i, "upper"))
        for net, _, _ in rising[i]:
            halves.setdefault(net, set()).add((i + 1, "lower"))
    trunked = sorted(net for net, places in halves.items() if len(places) > 1 or net in ports)

    # each trunk at the median of its terminals, or where it lengthens the net's tracks least,
    # then spread left to right
    spans = {}
    for i in range(len(rows)):
        for key, terminals in (((i, "upper"), dropping[i]), ((i + 1, "lower"), rising[i])):
            for net, x, _ in terminals:
                left, right = spans.get((net, key), (x, x))
                spans[(net, key)] = (min(left, x), max(right, x))
    desired = {}
    for net in trunked:
        intervals = [span for (name, _), span in spans.items() if name == net]
        candidates = sorted({x for span in intervals for x in span})

        def stretch(x):
            return sum(max(0, left - x, x - right) for left, right in intervals)

        if centred:
            xs = sorted(x for i in range(len(rows)) for n, x, _ in dropping[i] + rising[i] if n == net)
            desired[net] = xs[len(xs) // 2]
        else:
            desired[net] = min(candidates, key=lambda x: (stretch(x), x))
    trunks = {}
    previous = None
    for net in sorted(trunked, key=lambda n: (desired[n], n)):
        width = WIDE_TRUNKS.get(net, TRUNK_WIDTH)
        x = desired[net]
        if previous is not None:
            pitch = (WIDE_TRUNKS.get(previous, TRUNK_WIDTH) + width) // 2 + TRUNK_SPACE
            x = max(x, trunks[previous] + pitch)
        trunks[net] = GRID * math.ceil(x / GRID)
        previous = net

    # tracks in each channel half by left edge
    channels = [Channel(i) for i in range(len(rows) + 1)]
    for channel in channels:
        for half, terminals in (("lower", rising.get(channel.index - 1, [])),
                                ("upper", dropping.get(channel.index, []))):
            by_net = {}
            for net, x, _ in terminals:
                by_net.setdefault(net, []).append(x)
            spans = []
            for net, xs in sorted(by_net.items()):
                left, right = min(xs), max(xs)
                if net in trunks:
                    left, right = min(left, trunks[net]), max(right, trunks[net])
                left, right = left - ENDCAP, right + ENDCAP
                right = max(right, left + TRACK_MIN_LENGTH)
                spans.append((net, left, right, WIDE_NETS.get(net, TRACK_WIDTH)))
            setattr(channel, half, [[Track(*span) for span in lane] for lane in left_edge(spans)])

    # stack channel, row, channel, ... from the bottom
    y = 0
    for index, channel in enumerate(channels):
        below = region_of[index - 1] if index > 0 else None
        above = region_of[index] if index < len(rows) else None
        routing = lanes_height(channel.lower) + lanes_height(channel.upper) - TRACK_SPACE
        if channel.lower and channel.upper:
            routing += HALF_GAP - TRACK_SPACE
        if below is None or above is None:
            taps = RING_GAP + TAP
        elif below is above:
            taps = 2 * RING_GAP + TAP
        else:
            taps = 2 * (RING_GAP + TAP) + separation(below, above)
        height = GRID * math.ceil(max(routing, taps) / GRID)
        channel.bottom, channel.top = y, y + height
        cursor = y
        for lanes in (channel.lower, channel.upper):
            if lanes is channel.upper and channel.lower:
                cursor += HALF_GAP - TRACK_SPACE
            for lane in lanes:
                width = max(track.width for track in lane)
                for track in lane:
                    track.y = cursor + width // 2
                cursor += width + TRACK_SPACE
        if below is not None and below is above:
            channel.rung = y + height // 2
        if above is not None and above is not below:
            above.bottom = channel.top - RING_GAP - TAP
        if below is not None and below is not above:
            below.top = channel.bottom + RING_GAP + TAP
        y = channel.top
        if index < len(rows):
            rows[index].place(y)
            y += rows[index].height

    track_of = {}
    for channel in channels:
        for half in ("lower", "upper"):
            for lane in getattr(channel, half):
                for track in lane:
                    track_of[(channel.index, half, track.net)] = track

    # Metal2 from every terminal to its own net's track, with the vias at both ends
    verticals = []
    vias = []
    for index, row in enumerate(rows):
        for net, x, strip_top in row.columns():
            track = track_of[(index, "upper", net)]
            verticals.append((x - VIA_HALF, track.y - ENDCAP, x + VIA_HALF, strip_top))
            vias.append(("via2", x, track.y))
        for net, x, gate_y in row.gates():
            track = track_of[(index + 1, "lower", net)]
            # a gate right under its track gets too little Metal2, so the stub grows down over
            # the gate, between the source and drain strips
            high = track.y + ENDCAP
            verticals.append((x - VIA_HALF, min(gate_y - ENDCAP, high - TRACK_MIN_LENGTH),
                              x + VIA_HALF, high))
            vias += [("via1", x, gate_y), ("via2", x, track.y)]
    for region in regions:
        x, tie_y = region.tie()
        track = track_of[(rows.index(region.rows[-1]) + 1, "lower", region.bulk)]
        low, high = sorted((tie_y, track.y))
        low, high = low - ENDCAP, high + ENDCAP
        verticals.append((x - VIA_HALF, low, x + VIA_HALF, max(high, low + TRACK_MIN_LENGTH)))
        vias += [("tie", x, tie_y), ("via2", x, track.y)]

    top = channels[-1].top
    trunk_spans = {}
    for net, x in trunks.items():
        ys = [track.y for key, track in track_of.items() if key[2] == net]
        vias += [("via3", x, y) for y in ys]
        trunk_spans[net] = (min(ys) - ENDCAP, top if net in ports else max(ys) + ENDCAP)

    tracks = list(track_of.values())
    xs = [0] + [region.width for region in regions]
    xs += [t.right for t in tracks] + [t.left for t in tracks]
    for net, x in trunks.items():
        half = WIDE_TRUNKS.get(net, TRUNK_WIDTH) // 2
        xs += [x - half, x + half]
    margin = NWELL_OVER_TAP if any(region.well for region in regions) else 0
    bbox = (min(xs) - margin, -margin if regions[0].well else 0,
            max(xs) + margin, top + (margin if regions[-1].well else 0))
    return Plan(cell, tuple(ports), regions, rows, channels, trunks, trunk_spans, vias, verticals,
                tracks, bbox)


def rect(layer, box):
    return "rect {} {}".format(layer, " ".join(microns(v) for v in box))


def region_lines(region, rungs):
    """Tap ring and rungs of a region, on its bulk net, and its n-well."""
    diff, contact = ("hvnsd", "hvnsc") if region.well else ("hvpsd", "hvpsc")
    lines = []
    if region.well:
        lines.append(rect("nwell", (-NWELL_OVER_TAP, region.bottom - NWELL_OVER_TAP,
                                    region.width + NWELL_OVER_TAP, region.top + NWELL_OVER_TAP)))
    for x1, y1, x2, y2 in region.strips(rungs):
        lines.append(rect(diff, (x1, y1, x2, y2)))
        lines.append(rect(contact, (x1 + TAP_CONTACT_INSET, y1 + TAP_CONTACT_INSET,
                                    x2 - TAP_CONTACT_INSET, y2 - TAP_CONTACT_INSET)))
        lines.append(rect("m1", (x1, y1, x2, y2)))
    return lines


def via_lines(kind, x, y):
    if kind == "tie":
        return [rect("via1", (x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF))]
    lines = [rect(kind, (x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF))]
    if kind == "via1":
        # the gate contact's Metal1 is too thin for the via, so widen it with endcaps in x
        lines.append(rect("m1", (x - ENDCAP, y - VIA_HALF - 5, x + ENDCAP, y + VIA_HALF + 5)))
    return lines


PORT_USE = {"VLCD": ("inout", "power"), "VSS": ("inout", "ground"), "OUT": ("output", "signal")}


def header(source):
    """Script preamble: settings and the rect and device procedures, before any cell is loaded."""
    return [
        f"# Generated by {source}; do not edit. Run with magic -dnull -noconsole and the kit's magicrc.",
        "drc off",
        "crashbackups stop",
        "units microns",
        "",
        "proc rect {layer x1 y1 x2 y2} {",
        "    box values ${x1}um ${y1}um ${x2}um ${y2}um",
        "    paint $layer",
        "}",
        "",
        "proc device {name generator x y args} {",
        "    box values ${x}um ${y}um ${x}um ${y}um",
        "    if {[catch {magic::gencell sg13g2::$generator $name {*}$args} message]} {",
        "        puts stderr \"abbuf.layout: $name: $message\"",
        "        exit 1",
        "    }",
        "}",
        "",
    ]


def body_lines(layout):
    """Devices, rings, Metal2 to Metal4 and vias of a plan, drawn into the cell being edited."""
    lines = []
    rungs = {}
    for channel in layout.channels:
        if channel.rung is not None:
            rungs.setdefault(id(layout.rows[channel.index]), channel.rung)
    index = 0
    for region in layout.regions:
        lines.append(f"# {region.flavour} region, bulk {region.bulk}")
        for row in region.rows:
            lines.append(f"# row {index}")
            for member, x, y in row.placements:
                ox, oy = member.magic_origin()
                lines.append(f"device {member.name} {member.model} {microns(x + ox)} {microns(y + oy)} "
                             f"{member.generator_params()}")
            index += 1
        lines.append(f"# ring of the {region.bulk} region")
        region_rungs = [rungs[id(row)] for row in region.rows[1:]]
        lines.extend(region_lines(region, region_rungs))
        lines.append("")

    # the generator's Metal1 over a 0.3 um finger's contacts is under the minimum area (M1.d), so
    # each column gets a taller pad that reaches down past the diffusion
    pads = [(x + column_x, y + member.strip_top() - COLUMN_M1_BELOW_STRIP, member.column_pad())
            for row in layout.rows for member, x, y in row.placements if member.column_pad()
            for column_x, _ in member.columns()]
    if pads:
        lines.append("# Metal1 pads of narrow fingers")
        half = COLUMN_M1_WIDTH // 2
        lines.extend(rect("m1", (x - half, top - height, x + half, top)) for x, top, height in pads)
        lines.append("")

    lines.append("# Metal2 verticals")
    lines.extend(rect("m2", box) for box in layout.verticals)
    lines.append("")
    for channel in layout.channels:
        tracks = [t for half in (channel.lower, channel.upper) for lane in half for t in lane]
        if not tracks:
            continue
        lines.append(f"# channel {channel.index}")
        for track in tracks:
            half = track.width // 2
            lines.append(rect("m3", (track.left, track.y - half, track.right, track.y + half)))
        lines.append("")

    lines.append("# vias")
    for kind, x, y in layout.vias:
        lines.extend(via_lines(kind, x, y))
    lines.append("")

    lines.append("# Metal4 trunks")
    for net, x in sorted(layout.trunks.items()):
        half = WIDE_TRUNKS.get(net, TRUNK_WIDTH) // 2
        low, high = layout.trunk_spans[net]
        lines.append(rect("m4", (x - half, low, x + half, high)))
    lines.append("")
    return lines


def port_lines(ports, boxes, layer="metal4", uses=PORT_USE):
    """A label and port of each name, numbered in order, on its box (x1, y1, x2, y2) in nm."""
    lines = []
    for number, port in enumerate(ports, start=1):
        direction, use = uses.get(port, ("input", "signal"))
        box = " ".join(f"{microns(v)}um" for v in boxes[port])
        lines += [f"box values {box}",
                  f"label {port} c {layer}",
                  "select area label",
                  f"port make {number}",
                  f"port class {direction}",
                  f"port use {use}"]
    return lines


def trunk_pins(layout):
    """The top PIN_LENGTH of each port's trunk, where its label goes."""
    boxes = {}
    for port in layout.ports:
        x = layout.trunks[port]
        half = WIDE_TRUNKS.get(port, TRUNK_WIDTH) // 2
        low, high = layout.trunk_spans[port]
        boxes[port] = (x - half, max(low, high - PIN_LENGTH), x + half, high)
    return boxes


def tcl(layout, source="abbuf.layout", mag_dir="build/mag", gds_path="build/gds/lcdbuf.gds"):
    lines = header(source) + [
        f"load {layout.cell} -silent",
        "cellname delete (UNNAMED)",
        "",
    ]
    lines += body_lines(layout)
    lines.append("# ports")
    lines += port_lines(layout.ports, trunk_pins(layout))
    lines += [
        "",
        "select top cell",
        f"file mkdir {mag_dir} {Path(gds_path).parent}",
        f"gds write {gds_path}",
        "set top [pwd]",
        f"cd {mag_dir}",
        "writeall force",
        "cd $top",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.layout", description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", default=str(netlist.DEFAULT_SIZES))
    parser.add_argument("--out", default="build/layout/lcdbuf.tcl")
    parser.add_argument("--mag-dir", default="build/mag")
    parser.add_argument("--gds", default="build/gds/lcdbuf.gds")
    args = parser.parse_args(argv)

    try:
        devices = netlist.devices(netlist.load_sizes(args.sizes))
        cell = getattr(netlist, "CELL", "lcdbuf")
        ports = tuple(getattr(netlist, "PORTS", PORTS))
        layout = plan(devices, cell, ports)
    except (LayoutError, netlist.SizesError, OSError) as error:
        print(f"abbuf.layout: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(tcl(layout, source=f"abbuf.layout from {args.sizes}", mag_dir=args.mag_dir,
                       gds_path=args.gds))
    print(f"abbuf.layout: {len(devices)} devices in {len(layout.rows)} rows, "
          f"bounding box {layout.area_um2:.0f} um2, wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
