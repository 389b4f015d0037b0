"""The loop-gain probe of lib/bench.py on a two-pole stand-in of known gain (folder tiancheck).

The stand-in is a 1 uS transconductor into 1 GOhm parallel 10 pF, buffered through 100 kOhm into the 1 nF load,
so the loop gain is 1000/((1 + s R1 C1)(1 + s R2 CL)) exactly.
"""

import cmath
import math
import pathlib
import sys

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from studies.lcdbuf.lib import bench
from studies.lcdbuf.lib.results import record

# element values as written in the stand-in deck
GM, R1, C1, R2 = "1e-6", "1e9", "10p", "100k"
CL = "1n"
STAND_IN = f"""* two-pole stand-in: {GM} S into {R1} Ohm parallel {C1}F, buffered through {R2}Ohm
.subckt lcdbuf VLCD VSS INP INN OUT
G1 0 n1 inp inn {GM}
R1 n1 0 {R1}
C1 n1 0 {C1}
E2 n2 0 n1 0 1
R2 n2 out {R2}
.ends
"""


def value(text):
    scale = {"p": 1e-12, "n": 1e-9, "k": 1e3}.get(text[-1])
    return float(text[:-1]) * scale if scale else float(text)


def expected():
    gm_s, r1_ohm, c1_f, r2_ohm, cl_f = (value(text) for text in (GM, R1, C1, R2, CL))

    def gain(f):
        s = 2j * math.pi * f
        return gm_s * r1_ohm / ((1 + s * r1_ohm * c1_f) * (1 + s * r2_ohm * cl_f))

    low, high = 1.0, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return {"gain_db": 20 * math.log10(gm_s * r1_ohm), "ugf_hz": low,
            "pm_deg": 180 + math.degrees(cmath.phase(gain(low)))}


def main():
    folder = bench.RUNS / "tiancheck"
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "cell.sp"
    cell.write_text(STAND_IN)
    measured = bench.loop("tt", 1.1, CL, tag="tiancheck/run", cell=str(cell))
    known = expected()
    record("tiancheck", [f"{key:8s} probe={measured[key]:.4g} stand-in={known[key]:.4g}"
                         for key in ("gain_db", "ugf_hz", "pm_deg")])


if __name__ == "__main__":
    main()
