"""Small-signal capacitance of the Miller capacitors MCCP and MCCN at the bias the schematic gives them.

The operating point of cells/lcdbuf.spice in unity gain gives the gate and channel voltages of each capacitor
at the three levels. Each capacitor is then simulated alone with its own W, L and ng from the sizes file at that
bias, and C is the imaginary part of its gate current at 1 kHz. The total at ss_m40 must match the budget's
smallest Cc, and no level at either corner may fall more than 10% below it.
"""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from abbuf import kit, netlist, ngspice

ROOT = kit.ROOT
CELL = ROOT / "cells" / "lcdbuf.spice"
SIZES = ROOT / "sizing" / "lcdbuf.sizes.toml"
RUNS = ngspice.RUN_ROOT / "circuit" / "test_miller_cv"
CORNERS = ("tt", "ss_m40")
LEVELS = (1.1, 1.65, 2.2)
CAPACITORS = ("MCCP", "MCCN")
FREQUENCY_HZ = 1e3

# smallest total Cc at ss_m40 that the budget assumed, and how far the simulated value may stray from it
BUDGET_CC_MIN_PF = 3.2
TOLERANCE = 0.10

# bench nets of the cell's ports in unity gain
PORT_NODES = {"VLCD": "vlcd", "VSS": "0", "INP": "inp", "INN": "out", "OUT": "out"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasurementError(ValueError):
    pass


# capacitors from the sizes file

def miller_capacitors(sizes):
    found = {device.name: device for device in netlist.devices(sizes) if device.name in CAPACITORS}
    missing = [name for name in CAPACITORS if name not in found]
    if missing:
        raise MeasurementError(f"the schematic has no {', '.join(missing)}")
    for device in found.values():
        channel = {net for terminal, net in device.pins if terminal != "g"}
        if len(channel) != 1:
            raise MeasurementError(f"{device.name} has drain, source and bulk on {sorted(channel)}, not one net")
    return [found[name] for name in CAPACITORS]


def gate_net(device):
    return device.net("g")


def channel_net(device):
    return device.net("d")


def bias_nets(devices):
    return sorted({gate_net(d) for d in devices} | {channel_net(d) for d in devices})


def probe(net):
    return f"v({PORT_NODES[net]})" if net in PORT_NODES else f"v(xdut.{net})"


def label(net):
    return "n_" + net.lower()


# ngspice

def kit_lines(corner):
    return "\n".join(kit.model_lines(kit.corner(corner))) + "\n"


def run_ngspice(folder, deck):
    try:
        run = ngspice.run(deck, folder=folder)
    except (ngspice.SimulationError, kit.KitError) as error:
        raise MeasurementError(str(error)) from None
    if "Transient op" in run.log:
        raise MeasurementError(f"operating point did not converge, see {run.log_path}")
    return run.log


# operating point of the cell

def op_deck(corner, nets):
    steps = []
    for k, level in enumerate(LEVELS):
        if k:
            steps.append(f"alter vin dc = {level}")
        steps.append("op")
        steps += [f"let {label(net)} = {probe(net)}" for net in nets]
        steps.append(f"echo bias {level} " + " ".join(f"{net}=$&{label(net)}" for net in nets))
    body = "\n".join(steps)
    return f"""* lcdbuf operating point in unity gain for the Miller capacitor bias
{kit_lines(corner)}.include {CELL}
VDD vlcd 0 3.3
VIN inp 0 {LEVELS[0]}
XDUT vlcd 0 inp out out lcdbuf
.control
set num_threads=1
{body}
.endc
.end
"""


def read_bias(log, nets):
    bias = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["bias"]:
            continue
        try:
            level = float(fields[1])
            values = dict(field.split("=", 1) for field in fields[2:])
            bias[level] = {net: float(values[net]) for net in nets}
        except (IndexError, KeyError, ValueError):
            raise MeasurementError(f"unparsed bias line {line!r}") from None
    missing = [level for level in LEVELS if level not in bias]
    if missing:
        raise MeasurementError(f"ngspice printed no bias at INP = {', '.join(map(str, missing))} V")
    return bias


# capacitors alone at that bias

def cv_deck(corner, devices, bias):
    lines = []
    names = []
    for k, level in enumerate(LEVELS, start=1):
        for device in devices:
            name = f"{device.name.lower()}_{k}"
            gate, channel = f"g_{name}", f"c_{name}"
            nodes = " ".join(gate if terminal == "g" else channel for terminal, _ in device.pins)
            p = device.params
            lines.append(f"VG_{name} {gate} 0 dc {bias[level][gate_net(device)]:.6g} ac 1")
            lines.append(f"VC_{name} {channel} 0 dc {bias[level][channel_net(device)]:.6g}")
            lines.append(f"X{name} {nodes} {device.model} w={p['w']:g}u l={p['l']:g}u ng={p['ng']} m={p['m']}")
            names.append(name)
    lets = "\n".join(f"let cap_{name} = abs(imag(i(vg_{name})))/(2*pi*{FREQUENCY_HZ:g})" for name in names)
    sources = "\n".join(lines)
    return f"""* Miller capacitors alone at the cell's bias
{kit_lines(corner)}{sources}
.control
set num_threads=1
ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}
{lets}
print {' '.join(f'cap_{name}' for name in names)}
.endc
.end
"""


def read_capacitance(log, devices):
    values = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*cap_(\w+?)_(\d+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            values[(match.group(1).upper(), int(match.group(2)))] = float(match.group(3))
        elif line.strip().startswith("cap_"):
            raise MeasurementError(f"unparsed capacitance line {line!r}")
    capacitance = {}
    for k, level in enumerate(LEVELS, start=1):
        for device in devices:
            value = values.get((device.name, k))
            if value is None:
                raise MeasurementError(f"ngspice printed no capacitance of {device.name} at INP = {level} V")
            if not math.isfinite(value) or value <= 0:
                raise MeasurementError(f"capacitance of {device.name} at INP = {level} V is {value}")
            capacitance[(device.name, level)] = value
    return capacitance


# judgement

def judge(totals_pf, budget_pf=BUDGET_CC_MIN_PF, tolerance=TOLERANCE):
    """Return the failures of {(corner, level): total Cc in pF} against the budget's smallest Cc at ss_m40."""
    for key, value in totals_pf.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"total Cc at {key} is {value!r}")
    cold = {key: value for key, value in totals_pf.items() if key[0] == "ss_m40"}
    if not cold:
        raise MeasurementError("no total Cc at ss_m40")
    failures = []
    least_key = min(cold, key=cold.get)
    least = cold[least_key]
    if abs(least - budget_pf) > tolerance * budget_pf:
        failures.append(f"least Cc at ss_m40 is {least:.3f} pF (INP = {least_key[1]} V), "
                        f"more than {tolerance:.0%} from the budget's {budget_pf} pF")
    floor = (1 - tolerance) * budget_pf
    for (corner, level), value in sorted(totals_pf.items()):
        if value < floor:
            failures.append(f"Cc at {corner}, INP = {level} V is {value:.3f} pF, below {floor:.3f} pF")
    return failures


def measure(corner, devices):
    nets = bias_nets(devices)
    bias = read_bias(run_ngspice(RUNS / corner / "op", op_deck(corner, nets)), nets)
    for level in LEVELS:
        if "OUT" in nets and abs(bias[level]["OUT"] - level) > 5e-3:
            raise MeasurementError(f"{corner}: OUT is {bias[level]['OUT']:.4f} V at INP = {level} V")
    capacitance = read_capacitance(run_ngspice(RUNS / corner / "cv", cv_deck(corner, devices, bias)), devices)
    return bias, capacitance


@pytest.fixture(scope="module")
def measured():
    sizes = netlist.load_sizes(SIZES)
    if CELL.read_text() != netlist.render(sizes):
        pytest.fail(f"{CELL} is not the schematic of {SIZES}, run python -m abbuf.netlist")
    devices = miller_capacitors(sizes)
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(CORNERS, pool.map(lambda corner: measure(corner, devices), CORNERS)))
    return devices, results


def test_miller_cap_total_matches_budget_at_ss_m40(measured):
    devices, results = measured
    totals = {}
    for corner, (bias, capacitance) in results.items():
        for level in LEVELS:
            parts = []
            for device in devices:
                over = bias[level][gate_net(device)] - bias[level][channel_net(device)]
                parts.append(f"{device.name} {over:+.2f} V {capacitance[(device.name, level)] * 1e12:.3f} pF")
            totals[(corner, level)] = sum(capacitance[(d.name, level)] for d in devices) * 1e12
            print(f"{corner:7s} INP={level:4} V  {'  '.join(parts)}  Cc={totals[(corner, level)]:.3f} pF")
    failures = judge(totals)
    assert not failures, "; ".join(failures)


# reductions without ngspice

BUDGET = BUDGET_CC_MIN_PF


def test_judge_passes_the_budget_value():
    assert judge({("ss_m40", 1.1): BUDGET, ("ss_m40", 1.65): 1.1 * BUDGET, ("tt", 1.1): 1.2 * BUDGET}) == []


@pytest.mark.parametrize("least, passes", [(BUDGET * 1.1 - 1e-6, True), (BUDGET * 1.1 + 1e-6, False),
                                           (BUDGET * 0.9 + 1e-6, True), (BUDGET * 0.9 - 1e-6, False)])
def test_judge_least_at_ss_m40_just_inside_and_past_each_limit(least, passes):
    totals = {("ss_m40", 1.1): least, ("ss_m40", 2.2): 1.25 * BUDGET, ("tt", 1.1): 1.1 * BUDGET}
    assert (judge(totals) == []) is passes


@pytest.mark.parametrize("order", [(0.78, 1.02), (1.02, 0.78)])
def test_judge_takes_the_least_level_in_either_order(order):
    totals = {("ss_m40", 1.1): order[0] * BUDGET, ("ss_m40", 2.2): order[1] * BUDGET}
    failures = judge(totals)
    assert any(f"least Cc at ss_m40 is {0.78 * BUDGET:.3f}" in failure for failure in failures)


@pytest.mark.parametrize("order", [(0.89, 1.03), (1.03, 0.89)])
def test_judge_floor_holds_at_tt_too(order):
    totals = {("ss_m40", 1.1): BUDGET, ("tt", 1.1): order[0] * BUDGET, ("tt", 2.2): order[1] * BUDGET}
    failures = judge(totals)
    assert len(failures) == 1 and "tt, INP = " in failures[0] and f"{0.89 * BUDGET:.3f}" in failures[0]


@pytest.mark.parametrize("totals", [{}, {("tt", 1.1): 7.0}, {("ss_m40", 1.1): float("nan")},
                                    {("ss_m40", 1.1): 0.0}, {("ss_m40", 1.1): None}])
def test_judge_rejects_missing_or_bad_totals(totals):
    with pytest.raises(MeasurementError):
        judge(totals)


def sized_capacitors():
    return miller_capacitors(netlist.load_sizes(SIZES))


def good_capacitance_log():
    return "\n".join(f"cap_{name}_{k} = 1.500000e-12" for k in (1, 2, 3) for name in ("mccp", "mccn")) + "\n"


def test_read_capacitance_of_a_good_log():
    capacitance = read_capacitance(good_capacitance_log(), sized_capacitors())
    assert len(capacitance) == 6 and set(capacitance.values()) == {1.5e-12}


@pytest.mark.parametrize("log", [
    "",
    "Error: no such vector cap_mccp_1\n",
    good_capacitance_log().replace("cap_mccn_3 = 1.500000e-12", "cap_mccn_3 = 1.5e-1x2"),
    good_capacitance_log().replace("cap_mccp_2 = 1.500000e-12\n", ""),
    good_capacitance_log().replace("cap_mccp_1 = 1.500000e-12", "cap_mccp_1 = 0.000000e+00"),
])
def test_read_capacitance_fails_on_garbled_or_missing_output(log):
    with pytest.raises(MeasurementError):
        read_capacitance(log, sized_capacitors())


@pytest.mark.parametrize("log", ["", "bias 1.1 fb=2.9 gb=0.4 OUT=1.1\nbias 1.65 fb=2.9 gb=0.4 OUT=1.65\n",
                                 "bias 1.1 fb=2.9 gb=0.4\nbias 1.65 fb=2.9 gb=0.4 OUT=1.65\n"
                                 "bias 2.2 fb=2.9 gb=0.4 OUT=2.2\n",
                                 "bias 1.1 fb=2.9 gb=x OUT=1.1\nbias 1.65 fb=2.9 gb=0.4 OUT=1.65\n"
                                 "bias 2.2 fb=2.9 gb=0.4 OUT=2.2\n"])
def test_read_bias_fails_on_garbled_or_missing_output(log):
    with pytest.raises(MeasurementError):
        read_bias(log, ["OUT", "fb", "gb"])
