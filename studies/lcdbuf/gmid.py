"""gm/ID against drain current of single devices, W/L = 1/10 and 0.3/10 (the longest and narrowest fitted gate), at tt, ss_m40 and ff_85
(folder gmid)."""

import pathlib
import sys

import numpy as np

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf.lib import bench, spice
from studies.lcdbuf.lib.results import record

TARGETS_A = (1e-9, 5e-9, 1e-8, 2.5e-8, 5e-8, 1e-7, 2e-7, 5e-7)


def sweep(model, corner, w, l, vds=1.0):
    sign = 1 if model == "nmos" else -1
    deck = f"""* gm/ID sweep
{spice.model_lines(corner)}
X1 d g 0 0 sg13_hv_{model} w={w}u l={l}u ng=1 m=1
Vd d 0 {sign*vds}
Vg g 0 0
.control
set num_threads=1
dc Vg 0 {sign*2.0} {sign*0.005}
wrdata out.txt {'-' if sign > 0 else ''}i(Vd)
.endc
.end
"""
    folder = bench.RUNS / "gmid" / f"{model}_{corner}_{w}_{l}"
    spice.run(folder, deck)
    data = np.array(spice.table(folder / "out.txt"))
    vg, current = np.abs(data[:, 0]), data[:, 1]
    return vg, current, np.gradient(current, vg)


def main():
    lines = []
    for model in ("nmos", "pmos"):
        for corner in ("tt", "ss_m40", "ff_85"):
            for w, l in ((1, 10), (0.3, 10)):
                vg, current, gm = sweep(model, corner, w, l)
                lines.append(f"{model} {corner} W/L={w}/{l}")
                for target in TARGETS_A:
                    k = np.argmin(abs(np.log(np.maximum(current, 1e-20)) - np.log(target)))
                    lines.append(f"   id={current[k]:.2e} vgs={vg[k]:.3f} gm/id={gm[k]/current[k]:.1f}")
    record("gmid", lines)


if __name__ == "__main__":
    main()
