"""Operating-point currents and node voltages at the three levels for the corners given (folder op)."""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf.lib import bench

KEYS = ["iq", "ipb", "inb", "iop", "iabp", "iabn", "v_tail_p", "v_tail_n", "v_ref_r", "v_fb", "v_gb", "v_xb",
        "v_yb", "v_out"]


def label(key):
    return key.removeprefix("v_")


def main(argv):
    corners = argv[0].split(",")
    keys = argv[1].split(",") if len(argv) > 1 else KEYS
    jobs = [(corner, vin) for corner in corners for vin in bench.LEVELS]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: (job, bench.op(*job)[0]), jobs))
    for (corner, vin), values in results:
        missing = [key for key in keys if key not in values]
        if missing:
            raise SystemExit(f"{corner} {vin}: ngspice printed no {', '.join(missing)}; it printed {', '.join(values)}")
        fields = " ".join(f"{label(key)}={values[key]:.3g}" for key in keys)
        print(f"{corner:7s} {vin:4} {fields}")


if __name__ == "__main__":
    main(sys.argv[1:])
