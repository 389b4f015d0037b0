"""The system benches on lcdbias built around the lcdbuf cell before its stability repair.

`python3 -m studies.lcdbias.unrepaired [CORNER]` writes that lcdbias schematic (the committed ladder and switches
with tests/fixtures/lcdbuf_9faf225.spice as the buffer) under build/runs/, runs system_n4a3 and system_n3a2 on it at
the committed settings and again with trtol = 1 through abbuf.ngspice, and writes studies/lcdbias/results/unrepaired_CORNER.txt
with each run's figures or the error that stopped it. It is the case of the design review's DR12, where the ratio
passes while the levels ring.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from abbuf import benches, lcdbias, ngspice
from studies.lcdbias.converge import RESULTS, ROOT, finer, header

FIXTURE = ROOT / "tests" / "fixtures" / "lcdbuf_9faf225.spice"
FIGURES = ("ratio_err_pct", "level_connected_mv", "level_released_mv", "lit_level_connected_mv", "lit_level_released_mv")


def reason(message):
    """The log line that tells why a run stopped, without the run folder's path."""
    found = re.search(r"\(log (\S+)\)", message)
    if found and Path(found.group(1)).is_file():
        for line in Path(found.group(1)).read_text().splitlines():
            if "too small" in line or line.startswith("Error:"):
                return line.strip()
    return "ngspice stopped without a reason in its log"


def main(argv):
    corner = argv[0] if argv else "tt"
    cell = ngspice.run_folder("lcdbias_unrepaired") / "lcdbias_9faf225.spice"
    cell.write_text(lcdbias.render(lcdbias.load_sizes(), lcdbias.buffer_subckt(FIXTURE)))

    tighter = {"options": finer({"max_step_us": benches.SYSTEM["max_step_us"]})["options"]}
    jobs = [(bench, label, settings) for label, settings in (("committed", {}), ("trtol=1", tighter))
            for bench in ("system_n4a3", "system_n3a2")]

    def one(job):
        bench, _, settings = job
        try:
            return ngspice.run(benches.corner_deck(bench, corner, {}, cell, **settings), name=bench,
                               kind="lcdbias_unrepaired").figures, ""
        except ngspice.SimulationError as error:
            return {}, reason(str(error))

    with ThreadPoolExecutor(4) as pool:
        done = list(pool.map(one, jobs))
    lines = [header("studies.lcdbias.unrepaired"), f"lcdbias with the lcdbuf cell of commit 9faf225 at {corner}",
             "bench        settings   " + "  ".join(f"{name:>22s}" for name in FIGURES)]
    for (bench, label, _), (figures, error) in zip(jobs, done):
        if error:
            lines.append(f"{bench:12s} {label:10s} stopped: {error}")
        else:
            lines.append(f"{bench:12s} {label:10s} " + "  ".join(f"{figures.get(name, float('nan')):22.6g}"
                                                           for name in FIGURES))
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"unrepaired_{corner}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
