"""C-V of a 10 um by 10 um sg13_hv_pmos capacitor in its own well, gate-to-channel bias -2 V to +2 V (folder cv)."""

import pathlib
import sys

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf.lib import bench, spice
from studies.lcdbuf.lib.results import record

CORNERS = ("tt", "ss_m40", "ff_85")


def cv(corner):
    # channel (drain, source and well) on node c, gate on node g; C from the AC gate current at 1 kHz
    deck = f"""* mos capacitor cv
{spice.model_lines(corner)}
Vc c 0 2.0
Vg g 0 dc 0 ac 1
X1 c g c c sg13_hv_pmos w=10u l=10u ng=1 m=1
.control
set num_threads=1
let vgs = -2.0
dowhile vgs < 2.01
  alter Vg dc = 2.0 + vgs
  ac lin 1 1k 1k
  let cff = abs(imag(i(Vg)))/(2*pi*1e3)/100e-12*1e3
  echo vgs=$&vgs cff_per_um2=$&cff
  destroy ac1
  let vgs = vgs + 0.1
end
.endc
.end
"""
    _, log = spice.run(bench.RUNS / "cv" / corner, deck)
    points = []
    for line in log.splitlines():
        if line.startswith("vgs="):
            bias, capacitance = line.split()
            points.append((float(bias.split("=")[1]), float(capacitance.split("=")[1])))
    if not points:
        raise RuntimeError(f"no C-V points in the log of cv/{corner}")
    return points


def main():
    curves = {corner: cv(corner) for corner in CORNERS}
    lines = ["vg-vchannel  " + "  ".join(curves)]
    for k in range(len(curves["tt"])):
        lines.append(f"{curves['tt'][k][0]:+.1f}  " + "  ".join(f"{curves[c][k][1]:.2f}" for c in curves))
    record("cv", lines)


if __name__ == "__main__":
    main()
