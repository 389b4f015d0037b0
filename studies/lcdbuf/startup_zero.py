"""The project's startup_zero bench (benches/startup_zero.sp) at each corner with and without a 1 TOhm shunt
on every node (folder zero), and a search for the single nets whose shunt alone lets the held operating point
converge at tt (folder zero/nets). The held point counts as converged when ngspice did not fall back to its
transient operating point, whose note goes to stderr, so both streams are searched.

The bench's own rshunt option and the comment above it, if it has one, are dropped, so the study sets the
shunt itself. The single-net search stops the transient at 20 us, because only the operating point is judged
there.
"""

import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from abbuf import kit
from studies.lcdbuf import variant
from studies.lcdbuf.lib import bench, spice
from studies.lcdbuf.lib.results import record

BENCH = bench.ROOT / "benches" / "startup_zero.sp"
PORTS = {"VLCD", "VSS", "INP", "INN", "OUT"}
TYPICAL_MODELS = f".lib {kit.MODELS}/{kit.MOS_LIBRARY} mos_tt"


def deck(corner, shunt, cell=bench.CELL, stop_us=None):
    lines = []
    for line in BENCH.read_text().splitlines():
        if re.match(r"^\.options\s+rshunt=", line):
            while lines and lines[-1].startswith("*"):
                lines.pop()
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text, includes = re.subn(r"^\.include .*lcdbuf\.spice$", f".include {cell}", text, flags=re.M)
    corner_lines = "\n".join(kit.model_lines(kit.corner(corner)))
    text, models = re.subn(rf"^{re.escape(TYPICAL_MODELS)}$", lambda _: corner_lines, text, flags=re.M)
    if includes != 1 or models != 1:
        raise ValueError(f"{BENCH} has {includes} cell includes and {models} MOS model lines, expected one each")
    options = ".options reltol=1e-4" + (" rshunt=1e12" if shunt else "")
    text = text.replace(f".include {cell}\n", f".include {cell}\n\n{options}\n", 1)
    if stop_us is not None:
        text, stops = re.subn(r"^tran 1u 4010u 0 1u$", f"tran 1u {stop_us}u 0 1u", text, flags=re.M)
        if stops != 1:
            raise ValueError(f"{BENCH} has no line 'tran 1u 4010u 0 1u'")
    return text


def held(log):
    return "Transient op" not in log


def run_corner(corner, shunt):
    folder = bench.RUNS / "zero" / f"{corner}_{'rshunt' if shunt else 'bare'}"
    # Without the shunt the transient itself can fail, which is a result here and not a broken run.
    values, log = spice.run(folder, deck(corner, shunt), check=shunt)
    start = values.get("t_start_us")
    result = f"t_start_us={start:.0f}" if start is not None else "t_start_us not measured"
    return f"{corner:7s} {'rshunt=1e12' if shunt else 'no shunt':11s} held={held(log)} {result}"


def run_nets(name, nets):
    cell = variant.with_lines(f"zero_shunt_{name}", [f"RSH{k} {net} VSS 1e12" for k, net in enumerate(nets)])
    _, log = spice.run(bench.RUNS / "zero" / "nets" / name, deck("tt", False, cell, stop_us=20), check=False)
    return name, held(log)


def internal_nets():
    nets = set()
    for line in pathlib.Path(bench.CELL).read_text().splitlines():
        if line.startswith("X"):
            nets.update(line.split()[1:5])
    return sorted(nets - PORTS)


def main(mode, corners):
    with ThreadPoolExecutor(2) as pool:
        if mode == "corners":
            jobs = [(corner, shunt) for corner in corners for shunt in (False, True)]
            record("zero", list(pool.map(lambda job: run_corner(*job), jobs)))
        elif mode == "nets":
            nets = internal_nets()
            results = list(pool.map(lambda net: run_nets(net, [net]), nets))
            _, together = run_nets("all", nets)
            record("zero_nets", [f"RSH on {net:8s} alone at tt: held={ok}" for net, ok in results] +
                   [f"{sum(ok for _, ok in results)} of {len(results)} single nets let the held point converge",
                    f"RSH on all {len(nets)} nets together at tt: held={together}"])
        else:
            raise SystemExit(f"unknown mode {mode!r}, expected corners or nets")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "corners",
         sys.argv[2].split(",") if len(sys.argv) > 2 else bench.corner_names())
