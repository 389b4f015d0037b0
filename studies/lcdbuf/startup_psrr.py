"""Start-up with the reference gates held and released at 10 us, start-up on a 100 ms VLCD ramp (folder
startup_final), and supply rejection, noise and start-up node state in operation (folder psrr_noise)."""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf.lib import bench
from studies.lcdbuf.lib.results import record


def run(corner):
    forced = bench.startup(corner, forced=True, stop_us=3000, tag="startup_final")
    slow = bench.startup(corner, ramp_us=100000, tag="startup_final")
    values = bench.psrr_noise(corner)
    return (f"{corner:7s} forced: t={forced['t_start_us']:.0f}us settled={forced['settled']} "
            f"out={forced['out_end']:.4f} | 100ms ramp: t={slow['t_start_us']:.0f}us settled={slow['settled']} | "
            f"psrr_db={values['psrr_db']:.1f} vn_uvrms={values['vn_uvrms']:.1f} su={values['su']:.3g} "
            f"kick={values['kick']:.2g}")


def main(corners):
    with ThreadPoolExecutor(2) as pool:
        record("startup_psrr", list(pool.map(run, corners)))


if __name__ == "__main__":
    main(sys.argv[1].split(",") if len(sys.argv) > 1 else bench.corner_names())
