"""Current, gm, gm/ID and terminal voltages of every device at tt 1.1 V, tt 1.65 V and ss_m40 2.2 V (folder devop)."""

import pathlib
import sys

# lets the file run as a script from the project root as well as with -m
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from abbuf import netlist
from studies.lcdbuf.lib import bench, spice
from studies.lcdbuf.lib.results import record

POINTS = (("tt", 1.1), ("tt", 1.65), ("ss_m40", 2.2))


def run(devices, corner, vin):
    lines = []
    for device in devices:
        kind = "pmos" if "pmos" in device.model else "nmos"
        name = device.name.lower()
        for quantity in ("ids", "gm", "vgs", "vds"):
            lines.append(f"let {name}_{quantity} = @n.xdut.x{name}.nsg13_hv_{kind}[{quantity}]")
        lines.append(f"print {name}_ids {name}_gm {name}_vgs {name}_vds")
    deck = bench.header(corner) + f"""VDD vlcd 0 {bench.vdd(corner)}
VIN inp 0 {vin}
XDUT vlcd 0 inp out out lcdbuf
.control
set num_threads=1
op
let iq = -i(VDD)
print iq
""" + "\n".join(lines) + "\n.endc\n.end\n"
    values, _ = spice.run(bench.RUNS / "devop" / f"{corner}_{vin}", deck)
    return values


def main(points):
    devices = netlist.devices(netlist.load_sizes())
    lines = []
    for corner, vin in points:
        values = run(devices, corner, vin)
        lines.append(f"== {corner} {vin} iq={values['iq']*1e9:.0f} nA")
        for device in devices:
            name = device.name.lower()
            current, gm = abs(values[name + "_ids"]), abs(values[name + "_gm"])
            gm_id = gm / current if current > 1e-15 else 0
            lines.append(f"{device.name:8s} {device.group:16s} I={current*1e9:8.2f} nA gm={gm*1e6:7.3f} uS "
                         f"gm/ID={gm_id:5.1f} vgs={values[name + '_vgs']:+.3f} vds={values[name + '_vds']:+.3f}")
    record("devop", lines)


if __name__ == "__main__":
    main(POINTS)
