"""The local loop that impact ionisation closes at xb and yb, before and after the cascode on MABN (folder local_loop).

The openloop bench gives the signed DC gain A of a cell. The same bench on a copy of the kit's hv MOS models with
the PSP impact-ionisation switch (swimpact) off gives A0, the gain without the substrate currents. The local loop
gain is then T = 1 - A0/A, which is above 1 where the substrate current turns the sign of A.
Run as `python3 -m studies.lcdbuf.local_loop [before_cell] [after_cell]`; the cells default to the one in
cells/lcdbuf.spice for both.
"""

import pathlib
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from abbuf import benches, kit
from studies.lcdbuf.lib import spice
from studies.lcdbuf.lib.bench import CELL, RUNS
from studies.lcdbuf.lib.results import record

POINTS = [("tt", 1.1), ("tt", 1.65), ("tt", 2.2), ("ff_m40", 1.65), ("ff_m40", 2.2), ("ss_85", 1.1), ("ff_85", 1.1),
          ("ff_85", 1.65)]
SWITCH = re.compile(r"(\bswimpact\s*=\s*)[-+0-9.eE]+")
INCLUDE = re.compile(r"(?m)^(\s*\.include\s+)(\S+)")


def kit_models():
    return kit.kit_file("models", kit.MOS_LIBRARY).parent


def models_without_impact_ionisation(folder):
    """A copy of the kit's model folder with swimpact = 0, and the number of model sections changed.

    The kit's .spiceinit puts its own model folder on ngspice's source path, where a relative .include would find the
    kit's files before the copy's, so every include of the copy is made absolute."""
    folder = pathlib.Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(kit_models(), folder)
    for path in folder.glob("*.lib"):
        text = path.read_text(encoding="latin-1")
        path.write_text(INCLUDE.sub(lambda match: f"{match[1]}{folder / match[2]}", text), encoding="latin-1")
    path = folder / "sg13g2_moshv_parm.lib"
    text, count = SWITCH.subn(r"\g<1>0.0", path.read_text(encoding="latin-1"))
    if count == 0:
        raise ValueError(f"{path}: no swimpact switch to turn off")
    path.write_text(text, encoding="latin-1")
    return folder, count


def gain(cell, corner, vin, models, tag):
    chosen = kit.corner(corner)
    lines = tuple(line.replace(kit.MODELS, str(models), 1) for line in kit.model_lines(chosen))
    if str(models) not in lines[0]:
        raise ValueError(f"the kit's model line {lines[0]!r} does not name the folder {kit.MODELS}")
    deck = benches.render("openloop", models=lines, cell_include=cell, vdd=chosen.vdd_v)
    deck = deck.replace(".end\n", f".param vin={vin}\n.end\n")
    # The openloop bench refuses a gain that is not flat or real with an error line, reported as no figure below.
    values, _ = spice.run(RUNS / "local_loop" / tag / f"{corner}_{vin}", deck, check=False)
    return values.get("gain_vv")


def main(argv):
    cells = {"before": argv[0] if argv else CELL, "after": argv[1] if len(argv) > 1 else CELL}
    quiet, changed = models_without_impact_ionisation(RUNS / "local_loop" / "models")
    jobs = [(name, cell, corner, vin) for name, cell in cells.items() for corner, vin in POINTS]

    def measure(job):
        name, cell, corner, vin = job
        with_ii = gain(cell, corner, vin, kit_models(), f"{name}_kit")
        without = gain(cell, corner, vin, quiet, f"{name}_no_ii")
        return job, with_ii, without

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(measure, jobs))
    lines = [f"swimpact = 0 in {changed} model sections; T = 1 - A0/A"]
    for (name, cell, corner, vin), with_ii, without in results:
        if with_ii is None or without is None:
            lines.append(f"{name:6s} {corner:7s} {vin:4} A={with_ii} A0={without} : no figure")
            continue
        lines.append(f"{name:6s} {corner:7s} {vin:4} A={with_ii:.4g} A0={without:.4g} T={1 - without / with_ii:.3f}")
    record("local_loop", lines)


if __name__ == "__main__":
    main(sys.argv[1:])
