"""Supply rejection at 1 kHz without the balance capacitor MCB (folder no_balance) and with its width
changed (folders bal_W), INP = 1.1 V, 100 pF."""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf import variant
from studies.lcdbuf.lib import bench
from studies.lcdbuf.lib.results import record

NO_BALANCE_CORNERS = ["tt", "ss_m40", "ff_85"]
WIDTHS_UM = [24.0, 28.0, 36.0, 40.0]
WIDTH_CORNERS = ["tt", "ff_85"]


def main():
    jobs = [("no_balance", variant.without("no_balance", "XMCB"), corner) for corner in NO_BALANCE_CORNERS]
    for width in WIDTHS_UM:
        cell = variant.make(f"bal_{width}", {("balance_cap", "w"): width})
        jobs += [(f"bal_{width}", cell, corner) for corner in WIDTH_CORNERS]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: bench.psrr_noise(job[2], tag=job[0], cell=job[1]), jobs))
    record("balance", [f"{tag:10s} {corner:7s} psrr_db={values['psrr_db']:.1f}"
                       for (tag, _, corner), values in zip(jobs, results)])


if __name__ == "__main__":
    main()
