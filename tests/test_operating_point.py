import re

import pytest

from abbuf import kit, ngspice

CELL = kit.ROOT / "cells/lcdbuf.spice"
RUNS = ngspice.RUN_ROOT / "tests/test_operating_point"
CORNERS = ("ff_85", "ss_m40")
LEVELS = (1.1, 1.65, 2.2)
NAMES = ("iq", "ipa", "ipb", "ina", "inb", "tail_p", "tail_n", "out")

# tail headroom a conducting pair needs: the PMOS tail source from VLCD, the NMOS tail mirror to VSS
PMOS_TAIL_MIN_V = 0.4
NMOS_TAIL_MIN_V = 0.3
CARRIES = 0.9


def deck(corner, vin):
    models = "\n".join(kit.model_lines(kit.corner(corner)))
    currents = "\n".join(
        f"let {name} = abs(@n.xdut.{device}.nsg13_hv_{kind}[ids])"
        for name, device, kind in (("ipa", "xmipa", "pmos"), ("ipb", "xmipb", "pmos"),
                                   ("ina", "xmina", "nmos"), ("inb", "xminb", "nmos")))
    return f"""* lcdbuf operating point, unity gain
{models}
.include {CELL}
VDD vlcd 0 3.3
VIN inp 0 {vin}
XDUT vlcd 0 inp out out lcdbuf
.control
set num_threads=1
op
let iq = -i(VDD)
{currents}
let tail_p = v(xdut.tail_p)
let tail_n = v(xdut.tail_n)
let out = v(out)
print {' '.join(NAMES)}
.endc
.end
"""


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return values


def conducting_pair(values):
    pmos = values["ipa"] + values["ipb"]
    nmos = values["ina"] + values["inb"]
    total = pmos + nmos
    if total <= 0:
        raise ValueError("neither input pair carries current")
    if pmos >= CARRIES * total:
        return "pmos"
    if nmos >= CARRIES * total:
        return "nmos"
    return "both"


def tail_headroom_ok(values, pair):
    pmos_ok = 3.3 - values["tail_p"] >= PMOS_TAIL_MIN_V - 1e-9
    nmos_ok = values["tail_n"] >= NMOS_TAIL_MIN_V - 1e-9
    return {"pmos": pmos_ok, "nmos": nmos_ok, "both": pmos_ok and nmos_ok}[pair]


def simulate(corner, vin):
    run = ngspice.run(deck(corner, vin), folder=RUNS / f"{corner}_{vin}", expect=NAMES)
    assert "Transient op" not in run.log, f"operating point did not converge, see {run.log_path}"
    return read_values(run.log)


@pytest.mark.parametrize("corner", CORNERS)
def test_tail_switch_steers_the_tail_current(corner):
    seen = {}
    for vin in LEVELS:
        values = simulate(corner, vin)
        seen[vin] = values
        print(f"{corner} INP={vin} V: tail_p={values['tail_p']:.3f} V tail_n={values['tail_n']:.3f} V "
              f"PMOS pair {1e9 * (values['ipa'] + values['ipb']):.1f} nA "
              f"NMOS pair {1e9 * (values['ina'] + values['inb']):.1f} nA iq={1e6 * values['iq']:.3f} uA")
        assert values["out"] == pytest.approx(vin, abs=5e-3)
        pair = conducting_pair(values)
        assert tail_headroom_ok(values, pair), f"{corner} {vin} V: {pair} tail starved"

    assert conducting_pair(seen[1.1]) == "pmos"
    assert conducting_pair(seen[2.2]) == "nmos"
    # the switch keeps the PMOS tail source out of triode even with the PMOS pair off
    assert 3.3 - seen[2.2]["tail_p"] >= PMOS_TAIL_MIN_V
    totals = [v["ipa"] + v["ipb"] + v["ina"] + v["inb"] for v in seen.values()]
    assert max(totals) < 1.5 * min(totals)


def values_with(**changes):
    base = {"iq": 1e-6, "ipa": 15e-9, "ipb": 15e-9, "ina": 0.0, "inb": 0.0, "tail_p": 1.8, "tail_n": 1.4,
            "out": 1.1}
    base.update(changes)
    return base


def test_conducting_pair_just_past_the_split():
    assert conducting_pair(values_with(ipa=45e-9, ipb=45e-9, ina=5e-9, inb=5e-9)) == "pmos"
    assert conducting_pair(values_with(ipa=44e-9, ipb=45e-9, ina=5.5e-9, inb=5.5e-9)) == "both"
    assert conducting_pair(values_with(ipa=5e-9, ipb=5e-9, ina=45e-9, inb=45e-9)) == "nmos"
    assert conducting_pair(values_with(ipa=5.5e-9, ipb=5.5e-9, ina=44e-9, inb=45e-9)) == "both"


def test_no_pair_current_fails():
    with pytest.raises(ValueError):
        conducting_pair(values_with(ipa=0.0, ipb=0.0))


def test_tail_headroom_just_past_limits():
    assert tail_headroom_ok(values_with(tail_p=2.9), "pmos")
    assert not tail_headroom_ok(values_with(tail_p=2.91), "pmos")
    assert tail_headroom_ok(values_with(tail_n=0.3), "nmos")
    assert not tail_headroom_ok(values_with(tail_n=0.29), "nmos")
    assert not tail_headroom_ok(values_with(tail_p=2.91, tail_n=1.0), "both")
    assert not tail_headroom_ok(values_with(tail_p=2.0, tail_n=0.2), "both")


def test_missing_or_garbled_output_fails():
    good = "\n".join(f"{name} = 1.0e-08" for name in NAMES)
    assert read_values(good)["iq"] == pytest.approx(1e-8)
    with pytest.raises(ValueError, match="tail_n"):
        read_values(good.replace("tail_n = 1.0e-08", "tail_n = nan"))
    with pytest.raises(ValueError, match="iq"):
        read_values(good.replace("iq = 1.0e-08\n", ""))
