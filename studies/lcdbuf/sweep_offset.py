"""Offset and supply current over mismatch samples at tt, seeds 1 to N (folder offset)."""

import pathlib
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf.lib import bench
from studies.lcdbuf.lib.results import record


def main(samples):
    lines = []
    for vin in bench.LEVELS:
        with ThreadPoolExecutor(2) as pool:
            results = list(pool.map(lambda seed: bench.offset(seed, vin), range(1, samples + 1)))
        vos = [r["vos_mv"] for r in results]
        iq = [r["iq_ua"] for r in results]
        mean, sigma = statistics.mean(vos), statistics.stdev(vos)
        worst = max(abs(min(vos)), abs(max(vos)))
        lines.append(f"vin={vin} n={len(vos)} mean={mean:.3f} mV sigma={sigma:.3f} mV 3sigma={3*sigma:.2f} "
                     f"worst={worst:.2f} mean+3s={abs(mean)+3*sigma:.2f}  "
                     f"iq mean={statistics.mean(iq):.3f} max={max(iq):.3f}")
    record("offset", lines)


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 40)
