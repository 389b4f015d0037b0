"""Loop gain, unity-gain frequency and phase margin over corners, levels and loads (folder loop)."""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf.lib import bench
from studies.lcdbuf.lib.results import record


def main(argv):
    corners = argv[0].split(",")
    loads = argv[1].split(",") if len(argv) > 1 else ["10p", "100p", "330p", "1n"]
    levels = [float(x) for x in argv[2].split(",")] if len(argv) > 2 else list(bench.LEVELS)
    name = argv[3] if len(argv) > 3 else "loop"
    jobs = [(corner, vin, load) for corner in corners for vin in levels for load in loads]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: (job, bench.loop(*job)), jobs))

    lines = []
    for (corner, vin, load), r in results:
        ugf = r["ugf_hz"] and r["ugf_hz"] / 1e3
        pm = r["pm_deg"] and round(r["pm_deg"], 1)
        lines.append(f"{corner:7s} {vin:4} {load:5s} gain={r['gain_db']:.1f}dB ugf={ugf:.2f}k pm={pm}")
    record(name, lines)


if __name__ == "__main__":
    main(sys.argv[1:])
