"""Sign-off cost of the lcdbuf benches: where a run's time goes, and whether cheaper settings keep its figure.

`profile CELL [CORNER]` runs every bench once on CELL (an extracted netlist, for example the one that a signoff run
leaves in build/signoff/lcdbuf/netlists/) with ngspice's run statistics appended, and records the wall time, the
share of it spent in the analyses, and for each transient its accepted and rejected steps, its smallest step and how
many steps fall in each tenth of the run. `converge CELL BENCH CORNER POINT [SETTING=VALUE ...]` runs one bench at
one point with the given settings (the committed ones when none are given) and with settings four times finer, and
records both figures. Both run through abbuf.ngspice, two runs at a time unless JOBS is set. `times FOLDER` sums
the runs of a signoff spec folder (build/signoff/lcdbuf/spec) per bench, each from its deck to its log, and
`compare BEFORE AFTER CONFIG` sets each row's worst point in two signoff values files side by side, and
`converge-all CELL` runs converge at the committed settings at every point of WORST_POINTS.
"""

import math
import os
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from abbuf import benches, worst
from studies.lcdbuf.envelope import deck
from studies.lcdbuf.lib import spice
from studies.lcdbuf.lib.bench import RUNS
from studies.lcdbuf.lib.results import record

JOBS = int(os.environ.get("JOBS", "2"))

# one point a bench for the profile, each a point of one of its rows
PROFILE_POINTS = {
    "iq": {"vin": 1.65},
    "offset": {"vin": 1.1},
    "dcgain": {"vin": 1.1},
    "openloop": {"vin": 1.1},
    "loopgain": {"vin": 2.2, "cload": "1n"},
    "psrr": {"vin": 1.1},
    "noise": {"vin": 1.1},
    "settle": {"cload": "1n"},
    "startup": {"cload": "1n"},
    "startup_slow": {"cload": "1n"},
    "startup_zero": {"cload": "1n"},
    "step": {"vin": 1.65, "cload": "10p"},
    "release": {"vin": 1.1, "cload": "100p", "rail": 0},
    "panel_switch": {"vin": 1.1, "cload": "100p", "rail": 0},
}

# the worst point after extraction of each row whose bench has settings of its own (signoff run of a391dfd)
WORST_POINTS = [
    ("loopgain", "ss_m40", {"vin": 2.2, "cload": "1n"}),
    ("loopgain", "sf_m40", {"vin": 1.65, "cload": "100p", "iload": "-100u"}),
    ("loopgain", "fs_m40", {"vin": 2.2, "cload": "10p"}),
    ("step", "sf_m40", {"vin": 1.65, "cload": "10p"}),
    ("settle", "ff_85", {"cload": "1n"}),
    ("startup", "ff_85", {"cload": "1n"}),
    ("startup_slow", "ff_85", {"cload": "1n"}),
    ("startup_zero", "ff_85", {"cload": "1n"}),
    ("release", "ff_85", {"vin": 1.1, "cload": "100p", "rail": 0}),
    ("panel_switch", "ff_85", {"vin": 1.1, "cload": "100p", "rail": 0}),
]

# Each bench's settings four times finer: a quarter of every step limit, four times the sweep density and the
# tail pacer's frequency.
STEP_KEYS = ("max_step_us", "ramp_step_us")
DENSITY_KEYS = ("points_per_decade", "tail_pace_hz")
ZOOM_KEYS = ("zoom_points",)

STATISTIC = re.compile(r"^\s*(Total elapsed time|Total analysis time|Netlist loading time|Subckt and Param expansion time|"
                       r"Netlist parsing time|Accepted timepoints|Rejected timepoints)[^=]*=\s*(\S+)", re.M)


class CostError(ValueError):
    pass


def finer(bench, settings=None):
    """The bench's settings, taken from SETTINGS unless given, with every step four times finer."""
    chosen = dict(benches.SETTINGS[bench] if settings is None else settings)
    finer_settings = {}
    for key, value in chosen.items():
        if key in STEP_KEYS:
            finer_settings[key] = value / 4
        elif key in DENSITY_KEYS:
            finer_settings[key] = value * 4
        elif key in ZOOM_KEYS:
            finer_settings[key] = 4 * (value - 1) + 1
    return finer_settings


def statistics(log):
    """ngspice's run statistics from a log with `rusage all`; a missing one fails."""
    found = {name: float(value) for name, value in STATISTIC.findall(log)}
    needed = ("Total elapsed time", "Total analysis time", "Netlist loading time", "Subckt and Param expansion time",
              "Netlist parsing time")
    missing = [name for name in needed if name not in found]
    if missing:
        raise CostError(f"the log has no {', '.join(missing)}")
    return found


def steps(times_s, tenths=10):
    """The number of time points, the smallest step with the time it ends at, and the points in each tenth of the run.

    ngspice writes a point twice where a source's breakpoint falls on it, so a repeated time counts apart and is no
    step; a time axis that falls back is garbled.
    """
    if len(times_s) < 2:
        raise CostError("fewer than two time points")
    pairs = list(zip(times_s[:-1], times_s[1:]))
    if any(later < earlier for earlier, later in pairs):
        raise CostError("the time axis falls back")
    repeated = sum(later == earlier for earlier, later in pairs)
    if repeated == len(pairs):
        raise CostError("the time axis does not rise")
    smallest, at = min((later - earlier, later) for earlier, later in pairs if later > earlier)
    start, stop = times_s[0], times_s[-1]
    counts = [0] * tenths
    for moment in times_s[1:]:
        counts[min(int((moment - start) / (stop - start) * tenths), tenths - 1)] += 1
    return {"points": len(times_s), "repeated": repeated, "smallest_s": smallest, "smallest_at_s": at, "tenths": counts}


def run(bench, corner, params, cell, folder, **settings):
    started = time.monotonic()
    figures, log = spice.run(folder, deck(bench, corner, params, cell, **settings), check=False)
    wall = time.monotonic() - started
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*Error\b", line)]
    return {"figures": figures, "errors": errors, "wall_s": wall, "log": log, "folder": pathlib.Path(folder)}


def profile_one(bench, corner, cell):
    params = PROFILE_POINTS[bench]
    done = run(bench, corner, params, cell, RUNS / "cost" / "profile" / f"{bench}_{corner}", profile=True)
    result = {"bench": bench, "wall_s": done["wall_s"], "errors": done["errors"], **statistics(done["log"])}
    time_file = done["folder"] / "profile_time"
    if time_file.is_file():
        result |= steps([row[0] for row in spice.table(time_file)])
    return result


def describe_profile(result):
    """One line a bench: the wall time, ngspice's time in its analyses, and the rest (start, netlist and control script)."""
    load = result["Netlist loading time"] + result["Subckt and Param expansion time"] + result["Netlist parsing time"]
    analysis = result["Total analysis time"]
    line = (f"{result['bench']:13s} wall {result['wall_s']:6.1f} s  analysis {analysis:6.1f} s  "
            f"rest {result['wall_s'] - analysis:5.1f} s (netlist {load:4.1f} s)")
    if "points" in result:
        line += (f"  accepted {result['Accepted timepoints']:.0f} rejected {result['Rejected timepoints']:.0f}"
                 f"  smallest step {result['smallest_s'] * 1e9:.3g} ns at {result['smallest_at_s'] * 1e6:.1f} us"
                 f"  per tenth {' '.join(str(count) for count in result['tenths'])}")
    if result["errors"]:
        line += "  errors: " + " | ".join(result["errors"])
    return line


def parse_point(text):
    point = {}
    for item in filter(None, text.split(",")):
        name, _, value = item.partition("=")
        if not value:
            raise CostError(f"a point is name=value,...; not {text!r}")
        point[name] = value
    return point


def parse_settings(words):
    settings = {}
    for word in words:
        name, _, value = word.partition("=")
        if not value:
            raise CostError(f"a setting is name=value; not {word!r}")
        settings[name] = float(value) if re.fullmatch(r"[-+0-9.eE]+", value) else value
    return settings


def converge(bench, corner, point, cell, settings):
    chosen = benches.SETTINGS[bench] | settings
    name = "_".join([bench, corner, *(f"{key}{value}" for key, value in point.items())]).replace("-", "m")
    with ThreadPoolExecutor(2) as pool:
        at_chosen, at_finer = pool.map(lambda pair: run(bench, corner, point, cell, RUNS / "cost" / "converge" / f"{name}_{pair[0]}",
                                                        profile=True, **pair[1]),
                                       [("chosen", settings), ("finer", settings | finer(bench, chosen))])
    lines = [f"{bench} at {corner} {point}, settings {settings or 'as committed'}, finer {finer(bench, chosen)}"]
    for label, done in (("chosen", at_chosen), ("finer", at_finer)):
        figures = " ".join(f"{key}={value:.6g}" for key, value in sorted(done["figures"].items()))
        errors = (" errors: " + " | ".join(done["errors"])) if done["errors"] else ""
        accepted = re.search(r"Accepted timepoints\s*=\s*(\d+)", done["log"])
        points = f"  {accepted[1]} steps" if accepted and accepted[1] != "0" else ""
        lines.append(f"  {label:6s} {done['wall_s']:6.1f} s{points}  {figures}{errors}")
    return lines


def run_times(spec_folder):
    """Each bench's runs in a signoff spec folder, with the sum and the longest of their times from deck to log."""
    sums = {}
    for deck_path in sorted(pathlib.Path(spec_folder).glob("*/*/run.sp")):
        log_path = deck_path.with_name("run.log")
        if not log_path.is_file():
            raise CostError(f"{deck_path.parent} has a deck and no log")
        seconds = log_path.stat().st_mtime - deck_path.stat().st_mtime
        count, total, longest = sums.get(deck_path.parent.parent.name, (0, 0.0, 0.0))
        sums[deck_path.parent.parent.name] = (count + 1, total + seconds, max(longest, seconds))
    if not sums:
        raise CostError(f"no runs under {spec_folder}")
    return sums


# rows of an earlier configuration whose points now stand in more than one row
SPLIT_ROWS = {"pm_load": ("pm_load", "pm_load_zero")}


def compare(before_values, after_values, config):
    """Each row's worst point in two values files, with the change of its value, for the rows of CONFIG.

    A row that was split since (SPLIT_ROWS) is compared with the earlier row, and the earlier row's worst with the
    worst over all the rows it became.
    """
    rows = worst.read_config(config, pathlib.Path(config).resolve().parents[1]).rows
    before, after = worst.read_values(before_values).points, worst.read_values(after_values).points
    found = []
    for name, row in rows.items():
        earlier = name if name in before else next((old for old, new in SPLIT_ROWS.items() if name in new and old in before), None)
        if earlier is None or name not in after:
            raise CostError(f"row {name} has no values in {'the first' if earlier is None else 'the second'} file")
        now_points = list(after[name])
        for other in SPLIT_ROWS.get(name, ()):
            if other != name:
                now_points += after.get(other, [])
        was = worst.pick(before[earlier], row.low, row.high).worst
        now = worst.pick(now_points, row.low, row.high).worst
        change = (now.value - was.value) / abs(was.value) if was.value else math.inf
        found.append((name, row.unit, was, now, change))
    return found


def main(argv):
    if len(argv) == 2 and argv[0] == "converge-all":
        cell = str(pathlib.Path(argv[1]).resolve())
        with ThreadPoolExecutor(max(1, JOBS // 2)) as pool:
            found = pool.map(lambda point: converge(point[0], point[1], point[2], cell, {}), WORST_POINTS)
        record("cost_converge_all", [line for lines in found for line in lines])
        return
    if len(argv) == 4 and argv[0] == "compare":
        lines = [f"{name:15s} {was.value:12.6g} {unit:5s} at {was.where:38s} {now.value:12.6g} at {now.where:38s} {100 * change:+.3f}%"
                 for name, unit, was, now, change in compare(argv[1], argv[2], argv[3])]
        record("cost_compare", lines)
        return
    if len(argv) == 2 and argv[0] == "times":
        sums = run_times(argv[1])
        lines = [f"{bench:13s} runs {count:4d}  sum {total:7.0f} s  longest {longest:6.1f} s"
                 for bench, (count, total, longest) in sorted(sums.items(), key=lambda item: -item[1][1])]
        lines.append(f"{'all':13s} runs {sum(c for c, _, _ in sums.values()):4d}  sum {sum(t for _, t, _ in sums.values()):7.0f} s")
        record("cost_times", lines)
        return
    if len(argv) < 2 or argv[0] not in ("profile", "converge"):
        raise SystemExit(__doc__)
    cell = str(pathlib.Path(argv[1]).resolve())
    if argv[0] == "profile":
        corner = argv[2] if len(argv) > 2 else "tt"
        with ThreadPoolExecutor(JOBS) as pool:
            results = list(pool.map(lambda bench: profile_one(bench, corner, cell), PROFILE_POINTS))
        record(f"cost_profile_{corner}", [describe_profile(result) for result in results])
        return
    if len(argv) < 5:
        raise SystemExit(__doc__)
    bench, corner, point = argv[2], argv[3], parse_point(argv[4])
    lines = converge(bench, corner, point, cell, parse_settings(argv[5:]))
    tag = "_".join([bench, corner, *(f"{key}{value}" for key, value in point.items()), *argv[5:]])
    record("cost_converge_" + re.sub(r"[^\w.]", "_", tag), lines)


if __name__ == "__main__":
    main(sys.argv[1:])
