"""Operating points, settling and start-up of the schematic at nine corners (folders op, settle, startup)."""

import json
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf.lib import bench
from studies.lcdbuf.lib.results import record


def main(corners):
    out = {}
    with ThreadPoolExecutor(2) as pool:
        jobs = [(corner, vin) for corner in corners for vin in bench.LEVELS]
        ops = list(pool.map(lambda job: (job, bench.op(*job)[0]), jobs))
        out["op"] = {f"{corner}_{vin}": values for (corner, vin), values in ops}
        out["settle"] = dict(zip(corners, pool.map(bench.settle, corners)))
        out["startup"] = dict(zip(corners, pool.map(bench.startup, corners)))
    (bench.RUNS / "results_all.json").write_text(json.dumps(out, indent=1))

    lines = []
    for corner in corners:
        iq_ua = [out["op"][f"{corner}_{vin}"]["iq"] * 1e6 for vin in bench.LEVELS]
        lines.append(f"{corner:7s} iq_ua {min(iq_ua):.2f}-{max(iq_ua):.2f} "
                     f"settle_us {out['settle'][corner]['t_settle_us']:.0f} "
                     f"start_us {out['startup'][corner]['t_start_us']:.0f}")
    record("all", lines)


if __name__ == "__main__":
    main(sys.argv[1].split(",") if len(sys.argv) > 1 else bench.corner_names())
