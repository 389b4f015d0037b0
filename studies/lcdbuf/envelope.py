"""Stability and recovery over the whole operating envelope of the schematic (folder envelope).

We run the project's own benches (loopgain with a steady output current, openloop, release and panel_switch) at
every corner, level, load, current and rail, and record every figure or refusal. For each project row the summary
gives the worst point and every point within the row's tolerance of it, and checks that the row's CI grid in
signoff/lcdbuf.toml holds each of those points. Run as `python3 -m studies.lcdbuf.envelope [jobs] [benches] [corners]`,
where jobs may be `read`, which takes every point from the logs of earlier runs.
"""

import itertools
import pathlib
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from abbuf import benches, kit, ngspice
from studies.lcdbuf.lib import spice
from studies.lcdbuf.lib.bench import CELL, LEVELS, RUNS, corner_names
from studies.lcdbuf.lib.results import record

CONFIG = benches.ROOT / "signoff" / "lcdbuf.toml"
ERROR = re.compile(r"^\s*Error\b.*$", re.M)

# the full sweep
LOADS = ("2p", "10p", "100p", "1n")
CURRENTS_UA = (0, 2, -2, 5, -5, 20, -20, 50, -50, 100, -100, 200, -200, 330, -330)
RELEASE_LOADS = ("2p", "10p", "100p")
RAILS = (0, 1)

# project rows: figure, sense, how near the worst a point must be held (an absolute margin in the figure's unit,
# or a fraction of the worst), and the parameters of its grid. The gain margin is held within 1 dB, a tenth of its
# 10 dB bound, and its near-worst points fall in two groups, so it has a second row for the one at 1 nF.
ROWS = {
    "pm_load": ("loopgain", "pm_deg", "min", ("absolute", 5.0), ("vin", "cload", "iload")),
    "gain_margin": ("loopgain", "gain_margin_db", "max", ("absolute", 1.0), ("vin", "cload", "iload")),
    "open_loop_gain": ("openloop", "gain_vv", "min", ("fraction", 0.2), ("vin",)),
    "release": ("release", "t_release_us", "max", ("fraction", 0.2), ("vin", "cload", "rail")),
    "panel_switch": ("panel_switch", "t_panel_us", "max", ("fraction", 0.2), ("vin", "rail")),
}


# rows whose grids together hold one figure's near-worst points
GRID_ROWS = {"gain_margin": ("gain_margin", "gain_margin_1n"), "pm_load": ("pm_load", "pm_load_zero")}

# a parameter that a row leaves out runs at the deck's default
DECK_DEFAULTS = {"iload": ["0u"]}


class EnvelopeError(ValueError):
    pass


def points(bench):
    """Every (corner, parameters) point of one bench in the full sweep."""
    if bench == "loopgain":
        grid = ({"vin": vin, "cload": load, "iload": f"{current}u"}
                for vin, load, current in itertools.product(LEVELS, LOADS, CURRENTS_UA))
    elif bench == "openloop":
        grid = ({"vin": vin} for vin in LEVELS)
    elif bench == "release":
        grid = ({"vin": vin, "cload": load, "rail": rail}
                for vin, load, rail in itertools.product(LEVELS, RELEASE_LOADS, RAILS))
    elif bench == "panel_switch":
        grid = ({"vin": vin, "rail": rail} for vin, rail in itertools.product(LEVELS, RAILS))
    else:
        raise EnvelopeError(f"no sweep for bench {bench}")
    grid = list(grid)
    return [(corner, params) for corner in corner_names() for params in grid]


def deck(bench, corner, params, cell=CELL, **settings):
    """The bench's deck at a corner, with the point's parameters last; settings change the bench's own settings."""
    return benches.corner_deck(bench, corner, params, cell, **settings)


def tag(corner, params):
    return "_".join([corner] + [f"{name}{value}" for name, value in params.items()]).replace("-", "m")


def simulate(bench, corner, params, cell=CELL):
    # A bench that refuses a figure prints an error line, which voids the run for the runner and is a result here.
    values, log = spice.run(RUNS / "envelope" / bench / tag(corner, params), deck(bench, corner, params, cell),
                            check=False)
    return {"bench": bench, "corner": corner, "params": params, "figures": values, "errors": ERROR.findall(log)}


def read_back(bench, corner, params):
    """The result of a run made before, from its folder's log."""
    log_path = spice.log_path(RUNS / "envelope" / bench / tag(corner, params))
    if not log_path.is_file():
        raise EnvelopeError(f"{log_path} is missing")
    log = log_path.read_text()
    return {"bench": bench, "corner": corner, "params": params, "figures": ngspice.read_figures(log, str(log_path)),
            "errors": ERROR.findall(log)}


# worst points and the CI grid

def near_worst(results, figure, sense, tolerance):
    """The worst value of a figure and every point within the tolerance of it. A point that prints no figure
    is worse than any value, so then the worst is None and those points are returned."""
    if sense not in ("min", "max"):
        raise EnvelopeError(f"{figure}: sense must be min or max, not {sense!r}")
    kind, amount = tolerance
    if kind not in ("absolute", "fraction") or amount < 0:
        raise EnvelopeError(f"{figure}: tolerance must be absolute or fraction and not negative, not {tolerance!r}")
    if not results:
        raise EnvelopeError(f"{figure}: no results")
    refused = [r for r in results if figure not in r["figures"]]
    if refused:
        return None, refused
    values = [r["figures"][figure] for r in results]
    worst = min(values) if sense == "min" else max(values)
    band = amount if kind == "absolute" else amount * abs(worst)
    return worst, [r for r, value in zip(results, values) if abs(value - worst) <= band]


def grid_of(row, config=CONFIG):
    """The `at` lists of a project row in the sign-off configuration, each value as a string."""
    text = pathlib.Path(config).read_text()
    rows = [spec for spec in tomllib.loads(text).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise EnvelopeError(f"{config}: {len(rows)} rows named {row}")
    at = rows[0].get("at", {})
    return {name: [str(value) for value in (values if isinstance(values, list) else [values])]
            for name, values in at.items()}


def uncovered(near, grid, names):
    """The points among `near` whose parameters the grid does not hold."""
    for name in names:
        if name not in grid:
            raise EnvelopeError(f"the grid has no list for {name}")
    return [r for r in near if any(str(r["params"][name]) not in grid[name] for name in names)]


def describe(result):
    params = " ".join(f"{name}={value}" for name, value in result["params"].items())
    figures = " ".join(f"{name}={value:.4g}" for name, value in sorted(result["figures"].items()))
    errors = " | ".join(error.strip() for error in result["errors"])
    return f"{result['bench']:12s} {result['corner']:7s} {params} : {figures}" + (f" : {errors}" if errors else "")


def summary(results, config=CONFIG):
    lines = []
    for row, (bench, figure, sense, tolerance, names) in ROWS.items():
        own = [r for r in results if r["bench"] == bench]
        if not own:
            continue
        worst, near = near_worst(own, figure, sense, tolerance)
        if worst is None:
            lines.append(f"{row}: {len(near)} points print no {figure}, for example {describe(near[0])}")
            continue
        kind, amount = tolerance
        within = f"{amount:g}" if kind == "absolute" else f"{100 * amount:g}%"
        lines.append(f"{row}: worst {figure} = {worst:.4g} over {len(own)} points, {len(near)} within {within} of it")
        lines += [f"  {describe(r)}" for r in near]
        try:
            missed = near
            for grid_row in GRID_ROWS.get(row, (row,)):
                missed = uncovered(missed, DECK_DEFAULTS | grid_of(grid_row, config), names)
        except EnvelopeError as error:
            lines.append(f"  grid: {error}")
            continue
        lines.append(f"  grid: {'holds every one' if not missed else f'misses {len(missed)}'}")
        lines += [f"  not in grid: {describe(r)}" for r in missed]
    return lines


def main(argv):
    """Arguments: jobs (or `read` to take every point from the logs of earlier runs), benches, corners."""
    jobs = argv[0] if argv else "2"
    chosen = argv[1].split(",") if len(argv) > 1 else ["loopgain", "openloop", "release", "panel_switch"]
    corners = argv[2].split(",") if len(argv) > 2 else corner_names()
    work = [(bench, corner, params) for bench in chosen for corner, params in points(bench) if corner in corners]
    if jobs == "read":
        results = [read_back(*job) for job in work]
    else:
        with ThreadPoolExecutor(int(jobs)) as pool:
            results = list(pool.map(lambda job: simulate(*job), work))
    lines = [describe(r) for r in results]
    lines.append("")
    lines += summary(results)
    record("envelope" if len(chosen) == 4 else "envelope_" + "_".join(chosen), lines)


if __name__ == "__main__":
    main(sys.argv[1:])
