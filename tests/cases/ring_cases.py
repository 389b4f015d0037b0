"""Small GDS cells for the ring check, drawn with klayout.db on the SG13G2 layers.

`python tests/cases/ring_cases.py FOLDER` writes every case as FOLDER/NAME.gds for a look in KLayout.
"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# device and ring geometry in um
SOURCE_DRAIN = 0.6
POLY_OVER = 0.3
GATE_PAD = 0.5
CONTACT = 0.16
PAD = 0.36
TAP = 0.3
CONTACT_PITCH = 0.6
NWELL_OVER = 0.62
DEVICE_PITCH = 2.4


class Case:
    def __init__(self, name="ringcase"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def box(self, layer, x1, y1, x2, y2):
        self.region(layer, db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, string, x, y):
        self.cell.shapes(self.layout.layer(*METAL1_TEXT)).insert(db.DText(string, x, y))

    def mos(self, x, y, flavour="nmos", gate=None, w=1.0, l=0.5, dummy=False, half_dummy=False,
            thick=True, own_well=False):
        """One finger, channel along x, gate pad above; a dummy has source, drain and gate on one Metal1."""
        right = x + 2 * SOURCE_DRAIN + l
        middle = y + w / 2
        gate_x = x + SOURCE_DRAIN + l / 2
        pad_y = y + w + POLY_OVER + GATE_PAD / 2
        self.box(ACTIV, x, y, right, y + w)
        self.box(GATPOLY, x + SOURCE_DRAIN, y - POLY_OVER, x + SOURCE_DRAIN + l, y + w + POLY_OVER + GATE_PAD)
        for cx, cy in ((x + SOURCE_DRAIN / 2, middle), (right - SOURCE_DRAIN / 2, middle), (gate_x, pad_y)):
            self.square(CONT, cx, cy, CONTACT)
        if dummy:
            self.box(METAL1, x + 0.12, middle - PAD / 2, right - 0.12, pad_y + PAD / 2)
        elif half_dummy:
            # gate and source joined, drain apart
            self.box(METAL1, x + 0.12, middle - PAD / 2, gate_x + PAD / 2, pad_y + PAD / 2)
            self.square(METAL1, right - SOURCE_DRAIN / 2, middle, PAD)
        else:
            for cx, cy in ((x + SOURCE_DRAIN / 2, middle), (right - SOURCE_DRAIN / 2, middle), (gate_x, pad_y)):
                self.square(METAL1, cx, cy, PAD)
        if gate is not None:
            self.text(gate, gate_x, pad_y)
        if thick:
            self.box(THICK_OXIDE, x - 0.3, y - 0.6, right + 0.3, pad_y + 0.6)
        if flavour == "pmos":
            self.box(PSD, x - 0.2, y - 0.2, right + 0.2, y + w + 0.2)
            if own_well:
                self.box(NWELL, x - NWELL_OVER, y - NWELL_OVER, right + NWELL_OVER, pad_y + NWELL_OVER)
        return right

    def ring(self, x1, y1, x2, y2, kind="p", gap=0.0, contacts=True, metal=True, well=True):
        """Tap ring whose hole is the given box; a gap cuts the Activ of the bottom strip only."""
        dbu = self.layout.dbu
        inner = db.DBox(x1, y1, x2, y2)
        outer = inner.enlarged(TAP, TAP)
        ring = db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
        activ = ring.dup()
        if gap > 0:
            centre = (x1 + x2) / 2
            activ -= db.Region(db.DBox(centre - gap / 2, outer.bottom - 0.1,
                                       centre + gap / 2, y1 + 0.1).to_itype(dbu))
        self.region(ACTIV, activ)
        if metal:
            self.region(METAL1, ring)
        if kind == "p":
            self.region(PSD, db.Region(outer.enlarged(0.03, 0.03).to_itype(dbu))
                        - db.Region(inner.enlarged(-0.03, -0.03).to_itype(dbu)))
        elif well:
            self.box(NWELL, outer.left - NWELL_OVER, outer.bottom - NWELL_OVER,
                     outer.right + NWELL_OVER, outer.top + NWELL_OVER)
        self.region(THICK_OXIDE, db.Region(outer.enlarged(0.3, 0.3).to_itype(dbu)) - db.Region(inner.to_itype(dbu)))
        if contacts:
            half = TAP / 2
            for y in (y1 - half, y2 + half):
                steps = int((x2 - x1) / CONTACT_PITCH)
                for step in range(steps + 1):
                    self.square(CONT, x1 + step * CONTACT_PITCH, y, CONTACT)
            for x in (x1 - half, x2 + half):
                steps = int((y2 - y1) / CONTACT_PITCH)
                for step in range(1, steps):
                    self.square(CONT, x, y1 + step * CONTACT_PITCH, CONTACT)

    def well_ring(self, x1, y1, x2, y2):
        """An n+ ring in an NWell band of its own, so the hole stays outside the well."""
        self.ring(x1, y1, x2, y2, kind="n", well=False)
        dbu = self.layout.dbu
        outer = db.DBox(x1, y1, x2, y2).enlarged(TAP + NWELL_OVER, TAP + NWELL_OVER)
        inner = db.DBox(x1, y1, x2, y2)
        self.region(NWELL, db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu)))

    def save(self, path):
        self.layout.write(str(path))
        return path


def around(case, devices, kind="p", **ring):
    """Draws the devices (flavour, gate, options) in a row and a ring around them."""
    x = 0.0
    for flavour, gate, options in devices:
        case.mos(x, 0.0, flavour, gate, **options)
        x += DEVICE_PITCH
    case.ring(-1.0, -1.5, x - DEVICE_PITCH + 2.7, 3.2, kind=kind, **ring)


def closed_nmos(case):
    around(case, [("nmos", "G", {})])


def closed_pmos(case):
    around(case, [("pmos", "G", {})], kind="n")


def gap_nmos(case, gap=0.001):
    around(case, [("nmos", "G", {})], gap=gap)


def gap_pmos(case, gap=0.001):
    around(case, [("pmos", "G", {})], kind="n", gap=gap)


def misses_device(case):
    around(case, [("nmos", "G", {})])
    case.mos(6.0, 0.0, "nmos", "H")


def nmos_in_n_ring(case):
    around(case, [("nmos", "G", {})], kind="n", well=False)


def pmos_in_p_ring(case):
    around(case, [("pmos", "G", {})])
    case.box(NWELL, -2.0, -2.5, 3.7, 4.2)


def pmos_ring_outside_well(case):
    around(case, [("pmos", "G", {"own_well": True})], kind="n", well=False)


def floating_ring(case):
    around(case, [("nmos", "G", {})], contacts=False)


def ring_without_metal(case):
    around(case, [("nmos", "G", {})], metal=False)


def thin_oxide(case):
    around(case, [("nmos", "G", {"thick": False})])


def nested(case, inner="closed", outer="gap"):
    """NMOS in two rings; each of inner and outer is closed (p+), gap (p+ with a gap) or well (n+ in its own NWell)."""
    case.mos(0.0, 0.0, "nmos", "G")
    for kind, margin in ((inner, 0.0), (outer, 2.5)):
        box = (-1.0 - margin, -1.5 - margin, 2.7 + margin, 3.2 + margin)
        if kind == "well":
            case.well_ring(*box)
        else:
            case.ring(*box, gap=0.001 if kind == "gap" else 0.0)


def dummy(case, x, y, flavour, tie, ring_bottom):
    """A dummy tied by a Metal1 strap down onto the ring ("ring"), by a label, or not at all ("none")."""
    case.mos(x, y, flavour, None if tie in ("ring", "none") else tie, dummy=True)
    if tie == "ring":
        case.box(METAL1, x + 0.12, ring_bottom - TAP, x + 0.48, y + 0.5)


def pair_row(case, left=True, right=True, half_left=False, y=0.0, ring=True, extra_left=False,
             extra_right=False, flavour="nmos", tie="ring", ring_bottom=None):
    devices = ["INP", "INN", "INN", "INP"]
    ring_bottom = y - 1.5 if ring_bottom is None else ring_bottom
    x = 0.0
    if extra_left:
        case.mos(x, y, flavour, "BIAS")
        x += DEVICE_PITCH
    if half_left:
        case.mos(x, y, flavour, "VSS", half_dummy=True)
        x += DEVICE_PITCH
    elif left:
        dummy(case, x, y, flavour, tie, ring_bottom)
        x += DEVICE_PITCH
    for gate in devices:
        case.mos(x, y, flavour, gate)
        x += DEVICE_PITCH
    if right:
        dummy(case, x, y, flavour, tie, ring_bottom)
        x += DEVICE_PITCH
    if extra_right:
        case.mos(x, y, flavour, "BIAS")
        x += DEVICE_PITCH
    if ring:
        case.ring(-1.0, y - 1.5, x - DEVICE_PITCH + 2.7, y + 3.2, kind="n" if flavour == "pmos" else "p")
    return x


def two_pair_rows(case, right_second=True, tie="ring"):
    """ABBA across two rows in one ring, as two bands of fingers."""
    width = pair_row(case, ring=False, tie=tie)
    # the straps of the upper row run down over the lower row's dummies, which are on the same net
    pair_row(case, y=4.0, right=right_second, ring=False, tie=tie, ring_bottom=-1.5)
    case.ring(-1.0, -1.5, width - DEVICE_PITCH + 2.7, 7.2)


def no_devices(case):
    case.ring(0.0, 0.0, 3.0, 3.0)


CASES = {
    "closed_nmos": closed_nmos,
    "closed_pmos": closed_pmos,
    "gap_nmos": gap_nmos,
    "gap_pmos": gap_pmos,
    "misses_device": misses_device,
    "nmos_in_n_ring": nmos_in_n_ring,
    "pmos_in_p_ring": pmos_in_p_ring,
    "pmos_ring_outside_well": pmos_ring_outside_well,
    "floating_ring": floating_ring,
    "ring_without_metal": ring_without_metal,
    "thin_oxide": thin_oxide,
    "nested": nested,
    "pair_row": pair_row,
    "two_pair_rows": two_pair_rows,
    "no_devices": no_devices,
}


def draw(path, drawer, name="ringcase", **options):
    case = Case(name)
    drawer(case, **options)
    return case.save(path)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/runs/ringcheck/cases")
    folder.mkdir(parents=True, exist_ok=True)
    for case_name, case_drawer in CASES.items():
        print(draw(folder / f"{case_name}.gds", case_drawer))
