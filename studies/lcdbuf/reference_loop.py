"""Branch current ratio of the reference core with ref_p forced from VLCD down to 1.8 V (folder reference_loop).

The core is copied from the schematic with MRN2's drain on its own source, so i2/i1 is the loop's current gain.
A ratio above 1 means the loop grows from that current, so the band where it holds shows that the core has no
stable low-current state above leakage level.
"""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from abbuf import kit
from studies.lcdbuf.lib import bench, spice
from studies.lcdbuf.lib.results import record

# typical, and the largest and smallest reference current
EXTREMES = ["tt", "ss_m40", "ff_85"]
CORE = ("XMRP2", "XMRN1", "XMRD", "XMRN2", "XMRR_1", "XMRR_2")


def core_lines():
    lines = {}
    for line in pathlib.Path(bench.CELL).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in CORE:
            fields[1:5] = [{"VLCD": "vlcd", "VSS": "0"}.get(net, net) for net in fields[1:5]]
            if fields[0] == "XMRN2":
                fields[1] = "ref_p2"
            lines[fields[0]] = " ".join(fields)
    missing = [name for name in CORE if name not in lines]
    if missing:
        raise ValueError(f"{bench.CELL} has no {', '.join(missing)}")
    return lines


def deck(corner):
    core = core_lines()
    models = "\n".join(kit.model_lines(kit.corner(corner)))
    vdd = bench.vdd(corner)
    return f"""* reference loop sweep: force ref_p, compare branch currents
{models}
VDD vlcd 0 {vdd}
VP ref_p 0 3.0
{core['XMRP2']}
{core['XMRN1']}
{core['XMRD']}
VM2 ref_p2 0 3.0
{core['XMRN2']}
{core['XMRR_1']}
{core['XMRR_2']}
.control
set num_threads=1
dc VP {vdd} 1.8 -0.02
let i1 = -i(VDD)
let i2 = -i(VM2)
let ratio = i2/i1
wrdata refloop.txt i1 i2 ratio v(ref_r) v(ref_n)
.endc
.end
"""


def run(corner):
    folder = bench.RUNS / "reference_loop" / corner
    spice.run(folder, deck(corner))
    rows = spice.table(folder / "refloop.txt")
    points = sorted((row[1], row[5]) for row in rows)
    # the band of i1 with ratio above 1 that ends at the highest such current
    above = [k for k, (_, ratio) in enumerate(points) if ratio > 1]
    if not above:
        return f"{corner:7s} ratio never above 1, largest {max(r for _, r in points):.3f}"
    top = above[-1]
    bottom = top
    while bottom > 0 and points[bottom - 1][1] > 1:
        bottom -= 1
    below = [f"{i:.2e} A ({ratio:.2f})" for i, ratio in points[:bottom][-1:]]
    return (f"{corner:7s} ratio above 1 from i1={points[bottom][0]:.2e} A to {points[top][0]:.2e} A, "
            f"largest {max(r for _, r in points):.2f}; next point below: {below[0] if below else 'none'}")


def main(corners):
    with ThreadPoolExecutor(2) as pool:
        record("reference_loop", list(pool.map(run, corners)))


if __name__ == "__main__":
    main(sys.argv[1].split(",") if len(sys.argv) > 1 else EXTREMES)
