"""The two planted circuit faults on the schematic: class_ab_source W doubled (folder fault_ab_final) and
miller_cap W halved (folder fault_miller_final)."""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from abbuf import netlist
from studies.lcdbuf import variant
from studies.lcdbuf.lib import bench
from studies.lcdbuf.lib.results import record

MILLER_CORNERS = ["ss_m40", "sf_m40", "ff_m40", "fs_m40", "tt"]
MILLER_LOADS = ["100p", "330p", "1n"]


def main():
    sizes = netlist.load_sizes()
    lines = []

    # class-AB source doubled
    cell = variant.make("class_ab_double_final", {("class_ab_source", "w"): 2 * sizes["class_ab_source"]["w"]})
    with ThreadPoolExecutor(2) as pool:
        ops = list(pool.map(lambda vin: bench.op("tt", vin, tag="fault_ab_final", cell=cell)[0], bench.LEVELS))
    for vin, values in zip(bench.LEVELS, ops):
        lines.append(f"class_ab_source W x2, tt, INP={vin}: iq={values['iq']*1e6:.3f} uA, "
                     f"output stage {values['iop']*1e6:.3f} uA")

    # Miller capacitors halved
    cell = variant.make("miller_half_final", {("miller_cap", "w"): sizes["miller_cap"]["w"] / 2})
    jobs = [(corner, vin, load) for corner in MILLER_CORNERS for vin in bench.LEVELS for load in MILLER_LOADS]
    with ThreadPoolExecutor(2) as pool:
        loops = list(pool.map(lambda job: bench.loop(*job, tag="fault_miller_final", cell=cell), jobs))
    for (corner, vin, load), r in zip(jobs, loops):
        lines.append(f"miller_cap W/2 {corner} INP={vin} CL={load}: ugf={r['ugf_hz']/1e3:.1f} kHz "
                     f"pm={r['pm_deg']:.1f} deg")
    record("faults", lines)


if __name__ == "__main__":
    main()
