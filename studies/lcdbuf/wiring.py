"""Phase margin with wiring capacitance to VSS: 300 fF on one net at a time at fs_m40, 1.65 V, 1 nF (folders
par1_NET), and 100 fF or 300 fF on every net together (folders par_100f, par_300f)."""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf import variant
from studies.lcdbuf.lib import bench
from studies.lcdbuf.lib.results import record

NETS = ["xb", "yb", "fb", "gb", "xa", "ya", "fa", "ga", "tail_p", "tail_n", "ref_p", "ref_n", "vabp", "vabn"]
SINGLE_POINT = ("fs_m40", 1.65, "1n")
ALL_NET_POINTS = [("fs_m40", 1.65), ("ss_m40", 1.65), ("ss_m40", 2.2)]
ALL_NET_LOADS = ["1n", "10p"]


def main():
    jobs = [("loop", bench.CELL, corner, vin, load)
            for corner, vin in ALL_NET_POINTS for load in ALL_NET_LOADS]
    for net in NETS:
        cell = variant.with_lines(f"par1_{net}", [f"CPAR {net} VSS 300f"])
        jobs.append((f"par1_{net}", cell) + SINGLE_POINT)
    for farads in ("100f", "300f"):
        cell = variant.with_lines(f"par_{farads}", [f"CPAR{k} {net} VSS {farads}" for k, net in enumerate(NETS)])
        jobs += [(f"par_{farads}", cell, corner, vin, load)
                 for corner, vin in ALL_NET_POINTS for load in ALL_NET_LOADS]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: bench.loop(*job[2:], tag=job[0], cell=job[1]), jobs))

    nominal = {job[2:]: r["pm_deg"] for job, r in zip(jobs, results) if job[0] == "loop"}
    lines = []
    for (tag, _, corner, vin, load), r in zip(jobs, results):
        delta = r["pm_deg"] - nominal[(corner, vin, load)]
        lines.append(f"{tag:11s} {corner:7s} {vin:4} {load:4s} ugf={r['ugf_hz']/1e3:.2f}k pm={r['pm_deg']:.1f} "
                     f"change={delta:+.1f}")
    record("wiring", lines)


if __name__ == "__main__":
    main()
