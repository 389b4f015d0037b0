"""Benches for the lcdbuf schematic, in unity gain with OUT tied to INN outside the cell."""

import math
import pathlib

from abbuf import kit
from studies.lcdbuf.lib import spice

ROOT = pathlib.Path(__file__).resolve().parents[3]
CELL = str(ROOT / "cells" / "lcdbuf.spice")
RUNS = ROOT / "build" / "runs" / "circuit"
LEVELS = (1.1, 1.65, 2.2)
NODES = ["tail_p", "tail_n", "ref_p", "ref_n", "ref_r", "su", "fa", "fb", "xa", "xb", "ya", "yb", "ga", "gb",
         "vabp", "vabn", "vcasp", "out"]
CURRENTS = {"ipb": "xmipb", "ipa": "xmipa", "inb": "xminb", "ina": "xmina", "isw": "xmsw",
            "iop": "xmop", "ion": "xmon", "iabp": "xmabp", "iabn": "xmabn", "iss": "xmsc3"}
PMOS_INSTANCES = ("xmipb", "xmipa", "xmsw", "xmop", "xmabp", "xmsc3")


def corner_names():
    return [corner.name for corner in kit.corners()]


# the options of the project's settling and start-up benches, without which these transients stop on the stacked cell
TRANSIENT_OPTIONS = ".options reltol=1e-4 abstol=1e-15 trtol=1"


def header(corner, mismatch=False, cell=CELL):
    models = "\n".join(kit.model_lines(kit.corner(corner), mismatch))
    return f"* lcdbuf bench\n{models}\n.include {cell}\n"


def vdd(corner):
    return f"{kit.corner(corner).vdd_v:g}"


def drain_current(instance):
    kind = "pmos" if instance in PMOS_INSTANCES else "nmos"
    return f"@n.xdut.{instance}.nsg13_hv_{kind}[ids]"


# operating point

def op_deck(corner, vin, cell=CELL, extra=""):
    lets = "\n".join(f"let {name} = abs({drain_current(instance)})" for name, instance in CURRENTS.items())
    prints = " ".join(CURRENTS)
    voltages = "\n".join(f"let v_{node} = v({node if node == 'out' else 'xdut.' + node})" for node in NODES)
    nodes = " ".join(f"v_{node}" for node in NODES)
    return header(corner, cell=cell) + f"""VDD vlcd 0 {vdd(corner)}
VIN inp 0 {vin}
XDUT vlcd 0 inp out out lcdbuf
{extra}
.control
set num_threads=1
op
let iq = -i(VDD)
{lets}
print iq {prints}
{voltages}
print {nodes}
.endc
.end
"""


def op(corner, vin, tag="op", cell=CELL):
    return spice.run(RUNS / tag / f"{corner}_{vin}", op_deck(corner, vin, cell))


# loop gain

def loop_deck(corner, vin, cload, cell=CELL):
    # Tian probe between OUT and INN: voltage injection, then current injection
    return header(corner, cell=cell) + f"""VDD vlcd 0 {vdd(corner)}
VIN inp 0 {vin}
XDUT vlcd 0 inp inn out lcdbuf
CL out 0 {cload}
Vprobe out x 0 ac 0
Iprobe 0 x 0 ac 0
Vzero x inn 0
.control
set num_threads=1
op
alter Vprobe ac = 1
alter Iprobe ac = 0
ac dec 20 0.01 1e8
let v1 = v(x)
let i1 = i(Vzero)
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 20 0.01 1e8
let v2 = v(x)
let i2 = i(Vzero)
let tloop = (1 + ac1.v1 - i2)/(i2 - ac1.v1)
let mag = db(tloop)
let ph = 180/pi*cph(tloop)
wrdata loop.txt mag ph
.endc
.end
"""


def loop(corner, vin, cload, tag="loop", cell=CELL):
    folder = RUNS / tag / f"{corner}_{vin}_{cload}"
    spice.run(folder, loop_deck(corner, vin, cload, cell))
    rows = spice.table(folder / "loop.txt")
    freq = [row[0] for row in rows]
    mag = [row[1] for row in rows]
    phase = [row[3] for row in rows]
    ugf = pm = None
    for k in range(1, len(freq)):
        if mag[k - 1] > 0 >= mag[k]:
            t = mag[k - 1] / (mag[k - 1] - mag[k])
            ugf = 10 ** (math.log10(freq[k - 1]) + t * (math.log10(freq[k]) - math.log10(freq[k - 1])))
            pm = 180 + phase[k - 1] + t * (phase[k] - phase[k - 1])
            break
    return {"gain_db": mag[0], "ugf_hz": ugf, "pm_deg": pm, "ph0": phase[0]}


# offset with mismatch

def offset(seed, vin, corner="tt", tag="offset", cell=CELL):
    deck = header(corner, mismatch=True, cell=cell) + f""".option seed={seed}
VDD vlcd 0 {vdd(corner)}
VIN inp 0 {vin}
XDUT vlcd 0 inp out out lcdbuf
.control
set num_threads=1
op
let vos_mv = 1000*(v(out) - v(inp))
let iq_ua = -1e6*i(VDD)
print vos_mv iq_ua
.endc
.end
"""
    values, _ = spice.run(RUNS / tag / f"{corner}_{vin}_s{seed}", deck)
    return values


# settling

def settle(corner, cload="1n", tag="settle", cell=CELL, period_us=2000):
    half = period_us
    deck = header(corner, cell=cell) + f"""VDD vlcd 0 {vdd(corner)}
VIN inp 0 pulse(1.1 2.2 100u 1u 1u {half}u {2*half}u)
XDUT vlcd 0 inp out out lcdbuf
CL out 0 {cload}
{TRANSIENT_OPTIONS}
.control
set num_threads=1
tran 1u {100 + 2*half}u 0 2u
let iq = -i(VDD)
wrdata settle.txt v(out) v(inp) iq
.endc
.end
"""
    folder = RUNS / tag / f"{corner}_{cload}"
    spice.run(folder, deck)
    rows = spice.table(folder / "settle.txt")
    time = [row[0] for row in rows]
    out = [row[1] for row in rows]
    result = {}
    for edge, t_edge, final in (("rise", 100e-6, 2.2), ("fall", 100e-6 + half * 1e-6, 1.1)):
        t_end = t_edge + half * 1e-6
        last_bad = t_edge
        for t, v in zip(time, out):
            if t_edge <= t < t_end and abs(v - final) > 0.011:
                last_bad = t
        result[edge + "_us"] = (last_bad - t_edge) * 1e6
    result["t_settle_us"] = max(result["rise_us"], result["fall_us"])
    result["peak_iq_ua"] = max(row[5] for row in rows) * 1e6 if len(rows[0]) > 5 else None
    return result


# start-up

def startup(corner, ramp_us=100, cload="1n", tag="startup", cell=CELL, stop_us=None, forced=False):
    stop_us = stop_us or (ramp_us + 3000)
    if forced:
        # ref_n held at 0 V and ref_p at VLCD through switches that open at 10 us
        supply = f"VDD vlcd 0 {vdd(corner)}"
        hold = (".model hold sw vt=0.5 vh=0.01 ron=1 roff=1e15\n"
                "VREL rel 0 pwl(0 1 10u 1 10.1u 0)\n"
                "VHN hn 0 0\nSHN xdut.ref_n hn rel 0 hold\n"
                f"VHP hp 0 {vdd(corner)}\nSHP xdut.ref_p hp rel 0 hold")
        t0 = 10e-6
    else:
        supply = f"VDD vlcd 0 pwl(0 0 {ramp_us}u {vdd(corner)})"
        hold = ""
        t0 = ramp_us * 1e-6
    step = max(1, stop_us / 2000)
    deck = header(corner, cell=cell) + f"""{supply}
RT vlcd inp 2meg
RB inp 0 1meg
XDUT vlcd 0 inp out out lcdbuf
CL out 0 {cload}
{hold}
{TRANSIENT_OPTIONS}
.control
set num_threads=1
tran {step}u {stop_us}u
wrdata start.txt v(out) v(inp) v(xdut.ref_n) v(xdut.ref_p) i(VDD)
.endc
.end
"""
    folder = RUNS / tag / f"{corner}_{'forced' if forced else ramp_us}"
    spice.run(folder, deck)
    rows = spice.table(folder / "start.txt")
    # INP is a third of VLCD from the divider
    level = kit.corner(corner).vdd_v / 3
    last_bad = None
    for row in rows:
        if row[0] >= t0 and abs(row[1] - level) > 0.01 * level:
            last_bad = row[0]
    final = rows[-1]
    return {"t_start_us": ((last_bad or t0) - t0) * 1e6, "out_end": final[1], "ref_n_end": final[5],
            "ref_p_end": final[7], "iq_end_ua": -final[9] * 1e6,
            "settled": last_bad is None or last_bad < rows[-1][0] - 1e-4}


# supply rejection and noise

def psrr_noise(corner, vin=1.1, tag="psrr_noise", cell=CELL):
    deck = header(corner, cell=cell) + f"""VDD vlcd 0 dc {vdd(corner)} ac 1
VIN inp 0 dc {vin} ac 0
XDUT vlcd 0 inp out out lcdbuf
CL out 0 100p
.control
set num_threads=1
op
let su = v(xdut.su)
let kick = abs(@n.xdut.xmsk.nsg13_hv_nmos[ids])
print su kick
ac dec 10 100 10k
meas ac gain_ps find vdb(out) at=1k
let psrr_db = -gain_ps
print psrr_db
noise v(out) VIN dec 20 0.1 10k
setplot noise2
let vn_uvrms = 1e6*onoise_total
print vn_uvrms
.endc
.end
"""
    values, _ = spice.run(RUNS / tag / f"{corner}_{vin}", deck)
    return values
