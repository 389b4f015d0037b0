"""Operating-point currents and node voltages at the three levels for the corners given (folder op)."""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf.lib import bench

KEYS = ["iq", "ipb", "inb", "iop", "iabp", "iabn", "v(xdut.tail_p)", "v(xdut.tail_n)", "v(xdut.ref_r)",
        "v(xdut.fb)", "v(xdut.gb)", "v(xdut.xb)", "v(xdut.yb)", "v(out)"]


def label(key):
    return key.replace("v(xdut.", "").replace("v(", "").rstrip(")")


def main(argv):
    corners = argv[0].split(",")
    keys = argv[1].split(",") if len(argv) > 1 else KEYS
    jobs = [(corner, vin) for corner in corners for vin in bench.LEVELS]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: (job, bench.op(*job)[0]), jobs))
    for (corner, vin), values in results:
        fields = " ".join(f"{label(key)}={values.get(key, float('nan')):.3g}" for key in keys)
        print(f"{corner:7s} {vin:4} {fields}")


if __name__ == "__main__":
    main(sys.argv[1:])
