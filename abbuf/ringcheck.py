"""Checks the tap rings and the pair-row dummies of a laid-out cell from its GDS.

Every MOS device must sit in the hole of a closed tap ring of its own kind (p+ outside the NWell for
NMOS, n+ inside the device's NWell for PMOS), every poly resistor body (PolyRes) in a closed p+ ring,
and every tap must carry contacts under Metal1. In a row that holds input-pair gates (on INP or INN),
the fingers next to the outermost pair fingers must be dummies, whose gate, drain and source share one
net in KLayout's connectivity extraction of the flattened cell. That net must reach a rail: it carries
a VSS or VLCD label, or it joins a closed tap ring of the dummy's own kind around it, which holds the
dummy at its bulk (the PMOS pair of lcdbuf sits in a well on tail_p). Run it as
`python -m abbuf.ringcheck GDS --cell lcdbuf` or as `klayout -zz -r abbuf/ringcheck.py -rd gds=GDS -rd cell=lcdbuf`.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "PolyRes": (128, 0),
}
REQUIRED = ("Activ", "GatPoly", "Cont", "Metal1")

# Metal1 up to TopMetal2 with the via below each
ROUTING = (
    ("Metal1", (8, 0), None),
    ("Metal2", (10, 0), (19, 0)),
    ("Metal3", (30, 0), (29, 0)),
    ("Metal4", (50, 0), (49, 0)),
    ("Metal5", (67, 0), (66, 0)),
    ("TopMetal1", (126, 0), (125, 0)),
    ("TopMetal2", (134, 0), (133, 0)),
)
LABEL_DATATYPES = (1, 2, 25)
PAIR_GATES = ("INP", "INN")
RAILS = ("VSS", "VLCD")

# how far outside a gate edge the source or drain is probed
PROBE_UM = 0.01


class CheckError(Exception):
    pass


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"GDS {path} is unreadable: {str(error).splitlines()[0]}")
    if cell_name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise CheckError(f"GDS {path} has {len(tops)} top cells ({', '.join(tops)}), name one with --cell")
        cell_name = tops[0]
    if not layout.has_cell(cell_name):
        raise CheckError(f"GDS {path} has no cell {cell_name}")
    cell = layout.cell(cell_name)
    cell.flatten(True)
    return layout, cell


class Geometry:
    """The merged layers of a flattened cell and the devices and taps found on them."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.missing = []
        self.layers = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                self.missing.append(name)
                self.layers[name] = db.Region()
            else:
                self.layers[name] = db.Region(cell.shapes(index)).merged()

        activ = self.layers["Activ"]
        nwell = self.layers["NWell"]
        self.gates = activ & self.layers["GatPoly"]
        self.diffusions = activ.interacting(self.gates)
        taps = activ.not_interacting(self.gates)
        self.p_taps = ((taps & self.layers["pSD"]) - nwell).merged()
        self.n_taps = (taps - self.layers["pSD"]).merged()
        self.holes = []
        for kind, region in (("p+", self.p_taps), ("n+", self.n_taps)):
            for ring in region.each():
                for number in range(ring.holes()):
                    hole = db.Polygon(list(ring.each_point_hole(number)))
                    self.holes.append((kind, ring, hole))

    def rings_around(self, shape, kind=None):
        """(kind, ring, hole) of every closed tap whose hole holds the shape, innermost first."""
        probe = db.Region(shape)
        found = [(ring_kind, ring, hole) for ring_kind, ring, hole in self.holes
                 if (kind is None or ring_kind == kind) and not probe.inside(db.Region(hole)).is_empty()]
        return sorted(found, key=lambda item: item[2].area())


def check_taps(geometry):
    findings = []
    dbu = geometry.dbu
    contacts = geometry.layers["Cont"]
    metal1 = geometry.layers["Metal1"]
    nwell = geometry.layers["NWell"]
    for kind, region in (("p+", geometry.p_taps), ("n+", geometry.n_taps)):
        for tap in region.each():
            single = db.Region(tap)
            where = f"{kind} tap {place(tap.bbox(), dbu)}"
            if contacts.inside(single).is_empty():
                findings.append(f"{where} has no contact, so it is floating diffusion")
            bare = single - metal1
            if not bare.is_empty():
                findings.append(f"{where} is not covered by Metal1 ({bare.area() * dbu * dbu:.3f} um2 bare)")
            if kind == "n+":
                outside = single - nwell
                if not outside.is_empty():
                    findings.append(f"{where} is not inside an NWell ({outside.area() * dbu * dbu:.3f} um2 outside)")
    return findings


def check_devices(geometry):
    findings = []
    dbu = geometry.dbu
    nwell = geometry.layers["NWell"]
    thick = geometry.layers["ThickGateOx"]
    for diffusion in geometry.diffusions.each():
        single = db.Region(diffusion)
        gates = geometry.gates & single
        in_well = gates.inside(nwell)
        if in_well.is_empty():
            flavour, kind = "NMOS", "p+"
        elif gates.not_inside(nwell).is_empty():
            flavour, kind = "PMOS", "n+"
        else:
            findings.append(f"MOS {place(diffusion.bbox(), dbu)} has gates both in and out of the NWell")
            continue
        where = f"{flavour} {place(diffusion.bbox(), dbu)}"
        if not gates.not_inside(thick).is_empty():
            findings.append(f"{where} has a gate without ThickGateOx, so it is no sg13_hv device")

        rings = geometry.rings_around(diffusion, kind)
        if not rings:
            others = geometry.rings_around(diffusion)
            note = f" (it sits in a closed {others[0][0]} tap)" if others else ""
            findings.append(f"{where} is in no closed {kind} tap ring{note}")
            continue
        if flavour == "PMOS":
            well = nwell.interacting(gates)
            if all((db.Region(ring) - well).count() for _, ring, _ in rings):
                findings.append(f"{where} has no n+ tap ring inside its own NWell")
    return findings


def check_resistors(geometry):
    findings = []
    for body in geometry.layers["PolyRes"].each():
        if not geometry.rings_around(body, "p+"):
            findings.append(f"resistor {place(body.bbox(), geometry.dbu)} is in no closed p+ tap ring")
    return findings


class Connectivity:
    """Nets of the flattened cell, named by the labels on the metal layers."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def layer(spec, name):
            index = layout.find_layer(*spec)
            return self.l2n.make_layer(index, name) if index is not None else self.l2n.make_layer(name)

        activ = layer(LAYERS["Activ"], "activ")
        self.poly = layer(LAYERS["GatPoly"], "poly")
        contact = layer(LAYERS["Cont"], "contact")
        self.diffusion = activ - self.poly
        self.l2n.register(self.diffusion, "diffusion")
        self.l2n.connect(self.diffusion)
        self.l2n.connect(self.poly)
        self.l2n.connect(self.diffusion, contact)
        self.l2n.connect(self.poly, contact)

        below = contact
        for name, spec, via_spec in ROUTING:
            metal = layer(spec, name)
            if via_spec is not None:
                via = layer(via_spec, f"{name}_via")
                self.l2n.connect(below, via)
                below = via
            self.l2n.connect(below, metal)
            for datatype in LABEL_DATATYPES:
                index = layout.find_layer(spec[0], datatype)
                if index is not None:
                    self.l2n.connect(metal, self.l2n.make_text_layer(index, f"{name}_text{datatype}"))
            below = metal
        self.l2n.extract_netlist()

    def net(self, region, x, y):
        return self.l2n.probe_net(region, db.DPoint(x * self.dbu, y * self.dbu))

    def finger(self, gate):
        """(gate net, source/drain nets) of one gate finger, sides found by probing just outside it."""
        box = gate.bbox()
        centre = box.center()
        gate_net = self.net(self.poly, centre.x, centre.y)
        step = round(PROBE_UM / self.dbu)
        sides = []
        for x, y in ((box.left - step, centre.y), (box.right + step, centre.y),
                     (centre.x, box.bottom - step), (centre.x, box.top + step)):
            net = self.net(self.diffusion, x, y)
            if net is not None:
                sides.append(net)
        return gate_net, sides

    def reaches(self, net, rails, rings):
        """Whether a net carries one of the rail labels or joins one of the given tap rings."""
        # a net with several labels is named by all of them, joined with commas
        if set(net.name.split(",")) & set(rails):
            return True
        diffusion = self.l2n.shapes_of_net(net, self.diffusion, True)
        return any(not diffusion.interacting(db.Region(ring)).is_empty() for ring in rings)


def name_of(net):
    if net is None:
        return "nothing"
    return net.expanded_name()


def same_net(first, second):
    return first is not None and second is not None and first.cluster_id == second.cluster_id


def rows(geometry):
    """Gate fingers grouped by their innermost ring hole and by overlap in y, each row sorted by x."""
    groups = {}
    for gate in geometry.gates.each():
        around = geometry.rings_around(gate)
        key = around[0][2].to_s() if around else ""
        groups.setdefault(key, []).append(gate)
    found = []
    for gates in groups.values():
        bands = []
        for gate in sorted(gates, key=lambda g: g.bbox().bottom):
            box = gate.bbox()
            if bands and box.bottom < bands[-1][0]:
                bands[-1][0] = max(bands[-1][0], box.top)
                bands[-1][1].append(gate)
            else:
                bands.append([box.top, [gate]])
        for _, members in bands:
            found.append(sorted(members, key=lambda g: (g.bbox().center().x, g.bbox().center().y)))
    return found


def check_pair_rows(geometry, expected, pair_gates=PAIR_GATES, rails=RAILS):
    findings = []
    dbu = geometry.dbu
    nwell = geometry.layers["NWell"]
    nets = Connectivity(geometry.layout, geometry.cell)
    pair_rows = []
    for row in rows(geometry):
        fingers = [(gate, *nets.finger(gate)) for gate in row]
        if any(gate_net is not None and gate_net.expanded_name() in pair_gates for _, gate_net, _ in fingers):
            pair_rows.append(fingers)

    if not pair_rows:
        findings.append(f"no pair row found (a row with a gate on {' or '.join(pair_gates)}), "
                        f"expected {expected}")
        return findings, 0
    if len(pair_rows) != expected:
        findings.append(f"found {len(pair_rows)} pair rows, expected {expected}")

    for fingers in pair_rows:
        box = db.Box()
        for gate, _, _ in fingers:
            box += gate.bbox()
        marked = [index for index, (_, gate_net, _) in enumerate(fingers)
                  if gate_net is not None and gate_net.expanded_name() in pair_gates]
        for end, index in (("left", marked[0] - 1), ("right", marked[-1] + 1)):
            where = f"pair row {place(box, dbu)}"
            if not 0 <= index < len(fingers):
                findings.append(f"{where}: no finger {end} of the pair fingers, so no dummy")
                continue
            gate, gate_net, sides = fingers[index]
            if len(sides) == 2 and all(same_net(gate_net, side) for side in sides):
                kind = "p+" if db.Region(gate).inside(nwell).is_empty() else "n+"
                rings = [ring for _, ring, _ in geometry.rings_around(gate, kind)]
                if not nets.reaches(gate_net, rails, rings):
                    findings.append(f"{where}: the dummy {end} of the pair fingers, at "
                                    f"{place(gate.bbox(), dbu)}, is a floating dummy (its net "
                                    f"{name_of(gate_net)} carries no {' or '.join(rails)} label and "
                                    f"joins no closed {kind} tap ring around it)")
                continue
            terminals = ", ".join(name_of(side) for side in sides) or "nothing"
            findings.append(f"{where}: the finger {end} of the pair fingers, at x = "
                            f"{gate.bbox().center().x * dbu:.3f} um, is no dummy "
                            f"(gate {name_of(gate_net)}, source and drain {terminals})")
    return findings, len(pair_rows)


def check(path, cell_name=None, pair_rows=0, pair_gates=PAIR_GATES):
    """Findings and a summary line; an empty list of findings is a pass."""
    try:
        layout, cell = load(path, cell_name)
    except CheckError as error:
        return [str(error)], "nothing checked"
    geometry = Geometry(layout, cell)
    findings = [f"layer {name} {LAYERS[name][0]}/{LAYERS[name][1]} is not in the GDS"
                for name in geometry.missing if name in REQUIRED]
    if geometry.gates.is_empty():
        findings.append(f"cell {cell.name} has no MOS gate (GatPoly over Activ)")
        return findings, "nothing checked"
    findings += check_devices(geometry)
    findings += check_resistors(geometry)
    findings += check_taps(geometry)
    checked_rows = 0
    if pair_rows > 0:
        row_findings, checked_rows = check_pair_rows(geometry, pair_rows, pair_gates)
        findings += row_findings
    rings = len({ring.to_s() for _, ring, _ in geometry.holes})
    summary = (f"{cell.name}: {geometry.diffusions.count()} MOS diffusions, {geometry.gates.count()} gates, "
               f"{geometry.layers['PolyRes'].count()} resistor bodies, {rings} closed tap rings with "
               f"{len(geometry.holes)} holes, {checked_rows} pair rows checked")
    return findings, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.ringcheck", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--pair-rows", type=int, default=0,
                        help="number of input-pair rows that must end in dummies (0 skips the dummy check)")
    parser.add_argument("--pair-gates", default=",".join(PAIR_GATES),
                        help="gate nets that mark a pair row, comma separated")
    args = parser.parse_args(argv)
    pair_gates = tuple(name for name in args.pair_gates.split(",") if name)

    # Any crash is reported as a finding, so a check that cannot run never passes.
    try:
        if args.pair_rows < 0:
            raise CheckError(f"--pair-rows {args.pair_rows} is negative")
        findings, summary = check(args.gds, args.cell, args.pair_rows, pair_gates)
    except Exception as error:
        findings, summary = [f"check could not run: {type(error).__name__}: {error}"], "nothing checked"
    for finding in findings:
        print(f"finding: {finding}")
    print(f"ringcheck: {summary}")
    if findings:
        print(f"ringcheck: FAIL ({len(findings)} findings)")
        return 1
    print("ringcheck: PASS")
    return 0


def klayout_arguments():
    """Arguments from klayout -rd gds=... cell=... pair_rows=..., as main() takes them."""
    arguments = [str(globals()["gds"])]
    if "cell" in globals():
        arguments += ["--cell", str(globals()["cell"])]
    if "pair_rows" in globals():
        arguments += ["--pair-rows", str(globals()["pair_rows"])]
    if "pair_gates" in globals():
        arguments += ["--pair-gates", str(globals()["pair_gates"])]
    return arguments


if __name__ == "__main__":
    sys.exit(main(klayout_arguments() if "gds" in globals() else None))
