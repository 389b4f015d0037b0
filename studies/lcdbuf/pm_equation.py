"""A hand equation for the lcdbuf phase margin, checked against the Tian loopgain bench (folder pm_study).

The loop gain is gm_in times the transimpedance of a three-node model (cascode source, output gate, OUT) with the
direct Miller pair placed from OUT to the output gate, times the branch factor of the summing circuit. Half of the
input current reaches the output gate through the bottom mirror, whose gate node ya carries the gates of both sink
stacks, and for the NMOS pair also through fa, which carries the balance capacitor. Each point runs the loopgain
bench for the measured margin and an operating point for the device quantities that the equation takes.
Run as `python3 -m studies.lcdbuf.pm_equation` from the project root.
"""

import datetime
import math
import pathlib
import re
import sys

import numpy as np

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from abbuf import kit, lookup, netlist, ngspice

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "runs" / "pm_study"
RESULTS = pathlib.Path(__file__).resolve().parent / "results" / "pm_equation.txt"
POINTS = [("ss_m40", 2.2, "1n", "clean"), ("ss_m40", 2.2, "330p", "clean"), ("ss_m40", 2.2, "100p", "clean"),
          ("ss_m40", 2.2, "10p", "clean"), ("tt", 1.65, "1n", "clean"), ("ss_m40", 2.2, "1n", "miller_fault")]
TABLE_LENGTH_UM = 10.0
SI = {"p": 1e-12, "n": 1e-9, "u": 1e-6}

# op quantities
DEVICES = {"mop": "p", "mon": "n", "mcpa": "p", "mcpb": "p", "mcna": "n", "mcnb": "n", "mina": "n", "minb": "n",
           "mipa": "p", "mipb": "p", "mccp": "p", "mccn": "p", "mcmp": "p", "mcmn": "p", "mcb": "p", "mtsa_1": "p",
           "mabp": "p", "mabn": "n", "mabnc": "n"}
QUANTITIES = ("ids", "gm", "gmb", "cgg", "cdd", "css")


def farads(text):
    return float(text[:-1]) * SI[text[-1]] if text[-1] in SI else float(text)


def cell_for(variant, folder):
    if variant == "clean":
        return ROOT / "cells" / "lcdbuf.spice"
    sizes_text = (ROOT / "sizing" / "lcdbuf.sizes.toml").read_text()
    patched = re.sub(r"(\[miller_cap\]\s*\nw = )48(\s*\nl = 10\s*\nng = )6", r"\g<1>24\g<2>6", sizes_text)
    if patched == sizes_text:
        raise RuntimeError("miller_cap group not found in the sizes file")
    folder.mkdir(parents=True, exist_ok=True)
    sizes = folder / "lcdbuf.sizes.toml"
    sizes.write_text(patched)
    cell = folder / "lcdbuf.spice"
    cell.write_text(netlist.render(netlist.load_sizes(sizes)))
    return cell


def loopgain(corner, vin, cload, cell, folder):
    bench = (ROOT / "benches" / "loopgain.sp").read_text()
    lines = [line for line in bench.splitlines() if not line.startswith(".lib")]
    text = "\n".join(lines).replace(".include ../cells/lcdbuf.spice",
                                    "\n".join(kit.model_lines(kit.corner(corner))) + f"\n.include {cell}")
    text = re.sub(r"(?m)^\.param .*$", f".param vdd={kit.corner(corner).vdd_v:g} vin={vin} cload={cload} iload=0",
                  text)
    run = ngspice.run(text, name="loopgain", folder=folder, expect=("pm_deg", "ugf_hz"))
    return run["pm_deg"], run["ugf_hz"]


def operating_point(corner, vin, cell, folder):
    stacks = [name.lower()[1:] for name in re.findall(r"(?m)^(XMSN[AB]_\d+) ", pathlib.Path(cell).read_text())]
    devices = dict(DEVICES, **{name: "n" for name in stacks})
    lets = [f"let {name}_{quantity} = @n.xdut.x{name}.nsg13_hv_{kind}mos[{quantity}]"
            for name, kind in devices.items() for quantity in QUANTITIES]
    names = [f"{name}_{quantity}" for name in devices for quantity in QUANTITIES]
    deck = "\n".join([
        "* lcdbuf operating point for the phase-margin equation", *kit.model_lines(kit.corner(corner)),
        f".include {cell}", f"vsupply vlcd 0 {kit.corner(corner).vdd_v:g}", f"vinp inp 0 {vin}",
        "xdut vlcd 0 inp out out lcdbuf", ".control", "set num_threads=1", "op", *lets,
        *(f"print {' '.join(names[k:k + 12])}" for k in range(0, len(names), 12)), ".endc", ".end"])
    run = ngspice.run(deck, name="op", folder=folder, expect=names)
    return run.figures, stacks


def stack_figures(corner, current_a):
    """gm and gate capacitance of a sink stack, read from the table at the 10 um device of the same W/L."""
    sizes = netlist.load_sizes()["bottom_sink"]
    width_equal_um = sizes["w"] * TABLE_LENGTH_UM / sizes["l"]
    point = lookup.lookup_density("sg13_hv_nmos", corner, TABLE_LENGTH_UM, current_a / width_equal_um)
    gm = point.gm_id * current_a
    scale = (sizes["l"] / TABLE_LENGTH_UM) ** 2
    return gm, scale * gm / (2 * math.pi * point.ft_hz)


def terms(op, stacks, corner, cload):
    """Every quantity of the equation at one point, in SI units."""
    q = lambda name, quantity: abs(op[f"{name}_{quantity}"])
    t = {}
    t["gm_in_n"] = q("minb", "gm")
    t["gm_in_p"] = q("mipb", "gm")
    t["gm_in"] = t["gm_in_n"] + t["gm_in_p"]
    t["cc"] = q("mccp", "cgg") + q("mccn", "cgg")
    t["cm"] = q("mcmp", "cgg") + q("mcmn", "cgg")
    t["cx"] = (q("mop", "cgg") + q("mon", "cgg") + q("mcpb", "cdd") + q("mcnb", "cdd") + q("mabp", "css")
               + q("mabnc", "cdd") + q("mabn", "css"))
    t["gm_out"] = q("mop", "gm") + q("mon", "gm")
    t["gm_c"] = q("mcpb", "gm") + q("mcpb", "gmb") + q("mcnb", "gm") + q("mcnb", "gmb")
    t["cload"] = farads(cload)

    # bottom mirror gate node ya
    t["gm_sink"], t["cgg_stack"] = stack_figures(corner, q("msna_1", "ids"))
    t["cgg_stack_op"] = sum(q(name, "cgg") for name in stacks if name.startswith("msna"))
    t["c_ya"] = 2 * t["cgg_stack"]
    t["w_m"] = t["gm_sink"] / t["c_ya"]

    # folding node fa
    t["c_fa"] = q("mcb", "cgg") + q("mcpa", "css") + q("mtsa_1", "cdd")
    t["w_fa"] = (q("mcpa", "gm") + q("mcpa", "gmb")) / t["c_fa"]
    return t


def three_node(t, s):
    """OUT voltage for a unit current into the cascode source node."""
    cc, cm, cx, cl, gc, go = t["cc"], t["cm"], t["cx"], t["cload"], t["gm_c"], t["gm_out"]
    matrix = np.array([[s * cc + gc, 0, -s * cc],
                       [-gc, s * (cx + cm), -s * cm],
                       [-s * cc, go - s * cm, s * (cl + cc + cm)]], complex)
    return np.linalg.solve(matrix, np.array([1, 0, 0], complex))[2]


def branch(t, s):
    """Mean of the direct branch and the mirrored branch, weighted by each pair's gm."""
    mirror = 1 / (1 + s / t["w_m"])
    folding = 1 / (1 + s / t["w_fa"])
    n_pair = 0.5 * (1 + folding * mirror)
    p_pair = 0.5 * (1 + mirror)
    return (t["gm_in_n"] * n_pair + t["gm_in_p"] * p_pair) / t["gm_in"]


def loop(t, frequency_hz):
    s = 2j * math.pi * frequency_hz
    return t["gm_in"] * three_node(t, s) * branch(t, s)


def predict(t):
    frequencies = np.logspace(2, 7, 2001)
    gains = np.array([abs(loop(t, f)) for f in frequencies])
    index = int(np.nonzero(gains < 1)[0][0])
    low, high = frequencies[index - 1], frequencies[index]
    fraction = math.log(gains[index - 1]) / math.log(gains[index - 1] / gains[index])
    unity_hz = low * (high / low) ** fraction
    s = 2j * math.pi * unity_hz
    pair_lag = 90 - math.degrees(np.angle(three_node(t, s)))
    branch_lag = -math.degrees(np.angle(branch(t, s)))
    return {"fu_hz": unity_hz, "pm_deg": 90 - pair_lag - branch_lag, "pair_lag_deg": pair_lag,
            "branch_lag_deg": branch_lag, "fu_simple_hz": t["gm_in"] / (2 * math.pi * t["cc"])}


def main():
    lines = [f"# generated by `python3 -m studies.lcdbuf.pm_equation` on {datetime.date.today().isoformat()}",
             "corner   level load variant        sim_pm  sim_fu_khz  eq_pm  eq_fu_khz  pair_lag  branch_lag  gm/Cc_khz"]
    details = []
    for corner, vin, cload, variant in POINTS:
        tag = f"{corner}_{vin}_{cload}_{variant}"
        cell = cell_for(variant, RUNS / tag / "cell")
        simulated_pm, simulated_fu = loopgain(corner, vin, cload, cell, RUNS / tag / "loopgain")
        op, stacks = operating_point(corner, vin, cell, RUNS / tag / "op")
        t = terms(op, stacks, corner, cload)
        p = predict(t)
        lines.append(f"{corner:8s} {vin:5.2f} {cload:4s} {variant:13s} {simulated_pm:7.1f} {simulated_fu / 1e3:10.2f} "
                     f"{p['pm_deg']:6.1f} {p['fu_hz'] / 1e3:10.2f} {p['pair_lag_deg']:9.1f} {p['branch_lag_deg']:11.1f} "
                     f"{p['fu_simple_hz'] / 1e3:10.2f}")
        details.append(f"{tag}: " + " ".join(f"{key}={value:.4g}" for key, value in t.items()))
        print(lines[-1], flush=True)
    text = "\n".join(lines + ["", "terms (SI units)", *details]) + "\n"
    RESULTS.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
