"""Operating point at INP = 1.1 V with the tail bleed MTB removed (folder tail_bleed), nine corners.

Without MTB the switch node sw carries no current while the PMOS pair conducts, so its diode MTN1 has no
conductance. The study reports where ngspice then needs its transient fallback to find the operating point.
"""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf import variant
from studies.lcdbuf.lib import bench, spice
from studies.lcdbuf.lib.results import record


def run(corner, cell):
    values, log = spice.run(bench.RUNS / "tail_bleed" / f"{corner}_1.1", bench.op_deck(corner, 1.1, cell))
    return values, "Transient op" in log


def main(corners):
    cell = variant.without("no_tail_bleed", "XMTB")
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda corner: run(corner, cell), corners))
    lines = []
    for corner, (values, fallback) in zip(corners, results):
        state = "transient fallback" if fallback else "converged"
        lines.append(f"{corner:7s} MTB removed, INP=1.1: {state}, iq={values.get('iq', float('nan'))*1e6:.3f} uA "
                     f"out={values.get('v_out', float('nan')):.4f} V")
    record("tail_bleed", lines)


if __name__ == "__main__":
    main(sys.argv[1].split(",") if len(sys.argv) > 1 else bench.corner_names())
