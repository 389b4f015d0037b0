"""DC operating point from nodesets at the reference's dead state (ref_n = 0, ref_p = VLCD, OUT = 0) at nine
corners (folder dcdead)."""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf.lib import bench, spice
from studies.lcdbuf.lib.results import record

INSTANCE = "XDUT vlcd 0 inp out out lcdbuf"


def run(corner):
    deck = bench.op_deck(corner, 1.1).replace(
        INSTANCE, INSTANCE + f"\n.nodeset v(xdut.ref_n)=0 v(xdut.ref_p)={bench.vdd(corner)} v(out)=0")
    values, log = spice.run(bench.RUNS / "dcdead" / corner, deck)
    return corner, values.get("iq"), values.get("v_out"), values.get("v_ref_n"), "Transient op" in log


def main(corners):
    with ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(run, corners))
    record("dcdead", [f"{corner:7s} iq={iq} out={out} ref_n={ref_n} transient_op={fallback}"
                      for corner, iq, out, ref_n, fallback in rows])


if __name__ == "__main__":
    main(sys.argv[1].split(",") if len(sys.argv) > 1 else bench.corner_names())
