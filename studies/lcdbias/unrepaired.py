"""The system benches on lcdbias built around the lcdbuf cell before its stability repair.

`python3 -m studies.lcdbias.unrepaired [CORNER]` writes that lcdbias schematic (the committed ladder and switches
with tests/fixtures/lcdbuf_9faf225.spice as the buffer) under build/runs/, runs system_n4a3 and system_n3a2 on it at
the committed settings through abbuf.ngspice, and writes studies/lcdbias/results/unrepaired.txt. The ratio row passes
on that cell while the level rows see it ring, which is the case of the design review's DR12.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from abbuf import benches, lcdbias, ngspice
from studies.lcdbias.converge import RESULTS, ROOT, header

FIXTURE = ROOT / "tests" / "fixtures" / "lcdbuf_9faf225.spice"
FIGURES = ("ratio_err_pct", "level_connected_mv", "level_released_mv", "lit_level_connected_mv", "lit_level_released_mv")


def main(argv):
    corner = argv[0] if argv else "tt"
    cell = ngspice.run_folder("lcdbias_unrepaired") / "lcdbias_9faf225.spice"
    cell.write_text(lcdbias.render(lcdbias.load_sizes(), lcdbias.buffer_subckt(FIXTURE)))

    def one(bench):
        return bench, ngspice.run(benches.corner_deck(bench, corner, {}, cell), name=bench, kind="lcdbias_unrepaired")

    with ThreadPoolExecutor(2) as pool:
        done = list(pool.map(one, ("system_n4a3", "system_n3a2")))
    lines = [header(), f"lcdbias with the lcdbuf cell of commit 9faf225 at {corner}, settings as committed",
             "bench        " + "  ".join(f"{name:>22s}" for name in FIGURES)]
    for bench, run in done:
        lines.append(f"{bench:12s} " + "  ".join(f"{run.figures.get(name, float('nan')):22.6g}" for name in FIGURES))
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / "unrepaired.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
