"""A matched NMOS pair laid out by abbuf.layout and drawn by Magic, with its dummies tied or floating.

`python tests/cases/dummy_cases.py [FOLDER]` writes both cases as FOLDER/NAME/dummycase.gds for a look.
"""

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from abbuf import layout  # noqa: E402
from abbuf.netlist import Device  # noqa: E402

CELL = "dummycase"
PORTS = ("VSS", "INP", "INN", "DA", "DB", "TAIL")
BULK = "VSS"
FLOATING_NET = "DUMMY_FLOAT"
MAGIC_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
CASES = {"tied": False, "floating": True}


def pair():
    return [Device(name, "sg13_hv_nmos", (("d", drain), ("g", gate), ("s", "TAIL"), ("b", BULK)),
                   {"w": 2.0, "l": 1.0, "ng": 2, "m": 1}, "input_n")
            for name, drain, gate in (("MA", "DA", "INP"), ("MB", "DB", "INN"))]


def plan(floating=False):
    """The pair as the generator's common-centroid array; floating dummies get a net of their own."""
    lower, upper = layout.matched_array([layout.footprint(device) for device in pair()])

    # dummies are the members with every terminal on the bulk, and a floating case that finds
    # none would plant nothing
    def is_dummy(member):
        return set(member.nets.values()) == {BULK}

    if not any(is_dummy(member) for member in lower + upper):
        raise RuntimeError("the generator's matched array holds no dummy with every terminal on the bulk")
    if floating:
        nets = {"d": FLOATING_NET, "g": FLOATING_NET, "s": FLOATING_NET, "b": BULK}
        lower, upper = ([replace(member, nets=dict(nets)) if is_dummy(member) else member for member in row]
                        for row in (lower, upper))

    members = lower + upper
    row_width = 2 * sum(member.width for member in members)
    return layout.route(CELL, PORTS, layout.pack(members, row_width, [(lower, upper)]))


def build(folder, floating=False):
    """Writes the Magic script into the folder and runs Magic on it; returns the GDS path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{CELL}.gds"
    gds.unlink(missing_ok=True)
    script = folder / f"{CELL}.tcl"
    script.write_text(layout.tcl(plan(floating), source="tests/cases/dummy_cases.py",
                                 mag_dir=str(folder / "mag"), gds_path=str(gds)))

    # Magic exits 0 after most errors, so only a written GDS counts
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(script)],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = folder / "magic.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise RuntimeError(f"magic (rc {result.returncode}) wrote no {gds}, see {log}:\n{tail}")
    return gds


if __name__ == "__main__":
    base = Path(sys.argv[1] if len(sys.argv) > 1 else "build/runs/ringcheck/dummy_cases")
    for case_name, case_floating in CASES.items():
        print(build(base / case_name, case_floating))
