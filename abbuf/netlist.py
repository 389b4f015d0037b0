"""Writes the lcdbuf schematic from the committed sizes.

The topology lives here as a list of devices whose sizes come from sizing/lcdbuf.sizes.toml by group name,
so a patch of the sizes file moves the schematic and the layout together. Every drawn device stays inside
the fitted range of the kit's hv MOS model, so a group longer than 10 um is drawn as a series stack of
equal devices, each its own Device, and the layout places them one by one.
"""

import argparse
import math
import pathlib
import tomllib
from dataclasses import dataclass, field

from abbuf import kit

CELL = "lcdbuf"
PORTS = ("VLCD", "VSS", "INP", "INN", "OUT")
# fitted range of the kit's hv MOS model, read from its parameter file
_FITTED = kit.devices()
MAX_GATE_LENGTH_UM = min(device.max_length_um for device in _FITTED.values())
MIN_GATE_LENGTH_UM = {name: device.min_length_um for name, device in _FITTED.items()}
FINGER_WIDTH_UM = (max(device.min_finger_um for device in _FITTED.values()),
                   min(device.max_finger_um for device in _FITTED.values()))
ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_SIZES = ROOT / "sizing" / "lcdbuf.sizes.toml"
DEFAULT_OUT = ROOT / "cells" / "lcdbuf.spice"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    pins: tuple
    params: dict = field(default_factory=dict)
    group: str = ""

    def net(self, terminal):
        return dict(self.pins)[terminal]


class SizesError(ValueError):
    pass


def check_fitted(device):
    """Refuses a drawn device whose gate length or finger width lies outside the model's fitted range."""
    length = device.params["l"]
    finger = device.params["w"] / device.params["ng"]
    shortest = MIN_GATE_LENGTH_UM[device.model]
    if not shortest <= length <= MAX_GATE_LENGTH_UM:
        raise SizesError(f"{device.name}: l = {length:g} um is outside the fitted {shortest:g} um to "
                         f"{MAX_GATE_LENGTH_UM:g} um of {device.model}")
    if not FINGER_WIDTH_UM[0] <= finger <= FINGER_WIDTH_UM[1]:
        raise SizesError(f"{device.name}: {finger:.4g} um per finger is outside the fitted "
                         f"{FINGER_WIDTH_UM[0]:g} um to {FINGER_WIDTH_UM[1]:g} um of {device.model}")
    return device


# topology
# Each row is (name, model, drain, gate, source, bulk, group). Both Miller capacitors are PMOS devices in
# their own n-wells, biased in accumulation (gate 0.6 V to 1.8 V above the well). At ss_m40 this gives a
# larger smallest sum over OUT = 1.1 V to 2.2 V than the inversion orientation, and a flatter one.
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
TOPOLOGY = (
    # reference
    ("MRP1", PMOS, "ref_p", "ref_p", "VLCD", "VLCD", "ref_mirror"),
    ("MRP2", PMOS, "ref_r", "ref_p", "VLCD", "VLCD", "ref_mirror"),
    ("MRN1", NMOS, "ref_n", "ref_n", "VSS", "VSS", "ref_diode"),
    ("MRD", NMOS, "ref_r", "ref_r", "ref_n", "VSS", "ref_diode"),
    ("MRN2", NMOS, "ref_p", "ref_n", "ref_x", "VSS", "ref_wide"),
    ("MRR", NMOS, "ref_x", "ref_r", "VSS", "VSS", "ref_triode"),

    # start-up
    ("MSC1", PMOS, "su_1", "su_1", "VLCD", "VLCD", "startup_chain"),
    ("MSC2", PMOS, "su_2", "su_2", "su_1", "VLCD", "startup_chain"),
    ("MSC3", PMOS, "su", "su", "su_2", "VLCD", "startup_chain"),
    ("MSS", NMOS, "su", "ref_n", "VSS", "VSS", "startup_sense"),
    ("MSK", NMOS, "ref_p", "su", "VSS", "VSS", "startup_kick"),

    # bias legs
    # vcasn comes from a long diode of its own, so the NMOS cascodes leave the bottom sinks about
    # 0.3 V (ff_85) to 0.4 V (ss_m40) and keep 50 mV of saturation margin on both
    ("MCPS", NMOS, "vcasp", "ref_n", "VSS", "VSS", "casp_source"),
    ("MCPD", PMOS, "vcasp", "vcasp", "VLCD", "VLCD", "casp_diode"),
    ("MCNS", PMOS, "vcasn", "ref_p", "VLCD", "VLCD", "casn_source"),
    ("MCND", NMOS, "vcasn", "vcasn", "VSS", "VSS", "casn_diode"),

    # input pairs and tail switch
    ("MTP", PMOS, "tail_p", "ref_p", "VLCD", "VLCD", "tail_source"),
    ("MIPA", PMOS, "ga", "INN", "tail_p", "tail_p", "input_p"),
    ("MIPB", PMOS, "gb", "INP", "tail_p", "tail_p", "input_p"),
    ("MSW", PMOS, "sw", "ref_r", "tail_p", "tail_p", "tail_switch"),
    ("MTN1", NMOS, "sw", "sw", "VSS", "VSS", "tail_mirror"),
    ("MTB", NMOS, "sw", "ref_n", "VSS", "VSS", "tail_bleed"),
    ("MTN2", NMOS, "tail_n", "sw", "VSS", "VSS", "tail_mirror"),
    ("MINA", NMOS, "fa", "INN", "tail_n", "VSS", "input_n"),
    ("MINB", NMOS, "fb", "INP", "tail_n", "VSS", "input_n"),

    # summing circuit
    ("MTSA", PMOS, "fa", "ref_p", "VLCD", "VLCD", "top_source"),
    ("MTSB", PMOS, "fb", "ref_p", "VLCD", "VLCD", "top_source"),
    ("MCPA", PMOS, "xa", "vcasp", "fa", "VLCD", "cascode_p"),
    ("MCPB", PMOS, "xb", "vcasp", "fb", "VLCD", "cascode_p"),
    # The NMOS of each floating pair stands on a cascode whose gate is abp, one PMOS diode drop below VLCD, so
    # the two share the 1.7 V (ss_m40) to 2.3 V (ff_85) between xb and yb. Across all of it, MABN's
    # impact-ionisation current closed a local positive loop that turned the open-loop gain negative.
    ("MFP", PMOS, "ya", "vabp", "xa", "VLCD", "class_ab_p"),
    ("MFNC", NMOS, "xa", "abp", "xan", "VSS", "class_ab_cascode"),
    ("MFN", NMOS, "xan", "vabn", "ya", "VSS", "class_ab_n"),
    ("MABP", PMOS, "yb", "vabp", "xb", "VLCD", "class_ab_p"),
    ("MABNC", NMOS, "xb", "abp", "xbn", "VSS", "class_ab_cascode"),
    ("MABN", NMOS, "xbn", "vabn", "yb", "VSS", "class_ab_n"),
    ("MCNA", NMOS, "ya", "vcasn", "ga", "VSS", "cascode_n"),
    ("MCNB", NMOS, "yb", "vcasn", "gb", "VSS", "cascode_n"),
    ("MSNA", NMOS, "ga", "ya", "VSS", "VSS", "bottom_sink"),
    ("MSNB", NMOS, "gb", "ya", "VSS", "VSS", "bottom_sink"),

    # class-AB diode stacks
    ("MDP1", PMOS, "abp", "abp", "VLCD", "VLCD", "ab_diode_p"),
    ("MDP2", PMOS, "vabp", "vabp", "abp", "VLCD", "ab_diode_p"),
    ("MABS", NMOS, "vabp", "ref_n", "VSS", "VSS", "class_ab_source"),
    ("MDN1", NMOS, "abn", "abn", "VSS", "VSS", "ab_diode_n"),
    ("MDN2", NMOS, "vabn", "vabn", "abn", "VSS", "ab_diode_n"),
    ("MABNS", PMOS, "vabn", "ref_p", "VLCD", "VLCD", "ab_source_n"),

    # output stage
    ("MOP", PMOS, "OUT", "xb", "VLCD", "VLCD", "output_p"),
    ("MON", NMOS, "OUT", "yb", "VSS", "VSS", "output_n"),

    # Miller capacitors
    # The cascoded pair sets the dominant pole. The small direct pair from OUT to each output gate closes
    # a one-pole local loop around the output device, which holds the cascoded loop's inner resonance down
    # when a load current raises the output device's gm; both sit in MCCP's well on OUT.
    ("MCCP", PMOS, "OUT", "fb", "OUT", "OUT", "miller_cap"),
    ("MCCN", PMOS, "gb", "OUT", "gb", "gb", "miller_cap"),
    ("MCMP", PMOS, "OUT", "xb", "OUT", "OUT", "direct_miller_p"),
    ("MCMN", PMOS, "OUT", "yb", "OUT", "OUT", "direct_miller_n"),

    # supply-ripple balance
    # fb follows VLCD, so MCCP feeds sCc times the ripple into branch b. An equal capacitor from fa to VSS
    # feeds the same current into branch a, which the bottom mirror cancels.
    ("MCB", PMOS, "VSS", "fa", "VSS", "VSS", "balance_cap"),
)


def _number(table, group, key, kind):
    if key not in table:
        raise SizesError(f"sizes group [{group}] has no key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"sizes key {group}.{key} = {value!r} is not a number")
    if kind is int and value != int(value):
        raise SizesError(f"sizes key {group}.{key} = {value!r} is not a whole number")
    if value <= 0:
        raise SizesError(f"sizes key {group}.{key} = {value!r} must be positive")
    return kind(value)


def load_sizes(path=DEFAULT_SIZES):
    path = pathlib.Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from error
    sizes = {}
    for group, table in raw.items():
        if not isinstance(table, dict):
            raise SizesError(f"{path}: key '{group}' must be a table [{group}] with w, l and ng")
        unknown = sorted(set(table) - {"w", "l", "ng"})
        if unknown:
            raise SizesError(f"sizes group [{group}] has unknown key '{unknown[0]}'")
        w = _number(table, group, "w", float)
        l = _number(table, group, "l", float)
        ng = _number(table, group, "ng", int)
        finger = w / ng
        if not FINGER_WIDTH_UM[0] <= finger <= FINGER_WIDTH_UM[1]:
            raise SizesError(f"sizes key {group}.w = {w} gives {finger:.3g} um per finger with ng = {ng}, "
                             f"outside {FINGER_WIDTH_UM[0]} to {FINGER_WIDTH_UM[1]} um")
        sizes[group] = {"w": w, "l": l, "ng": ng}
    return sizes


def _stack(name, model, drain, gate, source, bulk, group, size):
    segments = max(1, math.ceil(size["l"] / MAX_GATE_LENGTH_UM - 1e-9))
    if segments > 1 and drain == source:
        raise SizesError(f"sizes group [{group}]: {name} is a MOS capacitor, and its l = {size['l']:g} um "
                         f"would need a series stack; draw more fingers of at most {MAX_GATE_LENGTH_UM:g} um")
    length = round(size["l"] / segments, 4)
    nets = [drain] + [f"{name.lower()}_{k}" for k in range(1, segments)] + [source]
    parts = []
    for k in range(segments):
        part = name if segments == 1 else f"{name}_{k + 1}"
        pins = (("d", nets[k]), ("g", gate), ("s", nets[k + 1]), ("b", bulk))
        params = {"w": size["w"], "l": length, "ng": size["ng"], "m": 1}
        parts.append(check_fitted(Device(part, model, pins, params, group)))
    return parts


def devices(sizes):
    missing = sorted({row[6] for row in TOPOLOGY} - set(sizes))
    if missing:
        raise SizesError(f"sizes file has no group {', '.join(missing)}")
    listed = []
    for name, model, drain, gate, source, bulk, group in TOPOLOGY:
        listed.extend(_stack(name, model, drain, gate, source, bulk, group, sizes[group]))
    return listed


def _format_um(value):
    return f"{value:g}u"


def render(sizes):
    lines = [
        "* generated by abbuf.netlist from sizing/lcdbuf.sizes.toml; do not edit",
        f".subckt {CELL} {' '.join(PORTS)}",
    ]
    for device in devices(sizes):
        nets = " ".join(net for _, net in device.pins)
        p = device.params
        lines.append(f"X{device.name} {nets} {device.model} w={_format_um(p['w'])} l={_format_um(p['l'])} "
                     f"ng={p['ng']} m={p['m']}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.netlist")
    parser.add_argument("--sizes", default=str(DEFAULT_SIZES))
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    args = parser.parse_args(argv)
    text = render(load_sizes(args.sizes))
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out} ({sum(1 for line in text.splitlines() if line.startswith('X'))} devices)")


if __name__ == "__main__":
    main()
