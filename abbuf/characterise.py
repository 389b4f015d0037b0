"""Characterises the SG13G2 high-voltage MOS devices for sizing.

We render the decks in templates/char into a run folder of our own under build/runs/char, run ngspice in
batch and reduce its output to gm/ID tables (data/gmid/DEVICE_CORNER.csv) and to a MOS-capacitor C-V table
(data/moscap_cv.csv). ID, gm, gds and the gate capacitances are the PSP model's own operating-point
quantities, read at every point of a DC sweep, so no numeric derivative and no step-size error enters.
"""

import argparse
import datetime
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from abbuf import kit, ngspice

ROOT = kit.ROOT
TEMPLATE_DIR = ROOT / "templates" / "char"
RUN_ROOT = ngspice.RUN_ROOT / "char"
GMID_DIR = ROOT / "data" / "gmid"
MOSCAP_CSV = ROOT / "data" / "moscap_cv.csv"

# every corner that sign-off judges
CORNERS = {corner.name: corner for corner in kit.corners()}
DEVICES = kit.PRIMITIVES

# the kit fits the hv models from L = 0.45 um (NMOS) or 0.40 um (PMOS) to 10 um, so no longer length is swept
LENGTHS_UM = (0.45, 0.7, 1, 1.5, 2, 3, 5, 7, 10)
WIDTH_UM = 1.0
# ID/W of the kit's PSP model depends on the finger width, so each width that sizing draws has a table of its own
FINGER_WIDTHS_UM = (0.3, 0.5, 1.0, 2.0, 5.0, 10.0)
VDS_V = 1.0
VGS_START_V = 0.2
VGS_STOP_V = 2.0
VGS_STEP_V = 0.01
VLCD_V = 3.3

# sizing reads the Miller capacitance at tt, at its smallest corner and at the settling corner
MOSCAP_CORNERS = ("tt", "ss_m40", "ff_85")
MOSCAP_WIDTH_UM = 10.0
MOSCAP_LENGTH_UM = 10.0
MOSCAP_STEP_V = 0.05
MOSCAP_STOP_V = 2.5
MOSCAP_FREQUENCY_HZ = 1e3
# NMOS capacitor channel (drain and source) levels above VSS, around the 0.3 V to 0.5 V of the NMOS-side node
MOSCAP_NMOS_CHANNEL_V = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)

GMID_COLUMNS = ("l_um", "vgs_v", "id_a_per_um", "gm_id", "ft_hz", "gds_id")
MOSCAP_COLUMNS = ("device", "corner", "v_channel_v", "v_inv_v", "c_ff_per_um2", "c_gate_ff_per_um2")

MAX_PROCESSES = 2


class CharacterisationError(RuntimeError):
    pass


def format_number(value):
    return f"{value:.4g}"


def check_device(device):
    if device not in DEVICES:
        raise CharacterisationError(f"unknown device {device!r}; known devices: {', '.join(DEVICES)}")


def check_corner(corner):
    if corner not in CORNERS:
        raise CharacterisationError(f"unknown corner {corner!r}; known corners: {', '.join(CORNERS)}")


def new_run_dir(kind, run_root=None):
    return ngspice.run_folder(kind, run_root or RUN_ROOT)


def render(template_name, destination, **values):
    """Writes the rendered deck to destination, whose folder then belongs to that one run."""
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text(ngspice.render(TEMPLATE_DIR / template_name, **values))
    return destination


def run_ngspice(deck):
    """Runs one written deck in its folder through abbuf.ngspice and returns the log text."""
    try:
        return ngspice.run(deck.read_text(), name=deck.stem, folder=deck.parent).log
    except (ngspice.SimulationError, kit.KitError) as error:
        raise CharacterisationError(str(error)) from None


def corner_values(device, corner):
    check_device(device)
    check_corner(corner)
    polarity, primitive = DEVICES[device]
    return {
        "device": device,
        "corner": corner,
        "polarity": polarity,
        "primitive": primitive,
        "models": kit.model_lines(CORNERS[corner]),
        "rail_v": 0.0 if polarity == "n" else VLCD_V,
    }


def vgs_points():
    count = round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V) + 1
    return [round(VGS_START_V + index * VGS_STEP_V, 4) for index in range(count)]


# gm/ID sweep

def table_name(device, corner, w_um=WIDTH_UM):
    return f"{device}_{corner}" + ("" if w_um == WIDTH_UM else f"_w{w_um:g}")


def sweep_device(device, corner, run_dir, w_um=WIDTH_UM):
    """Sweeps VGS on every length and returns the table rows."""
    name = table_name(device, corner, w_um)
    deck = render(
        "gmid_sweep.sp.j2",
        run_dir / f"gmid_{name}" / f"gmid_{name}.sp",
        lengths_um=LENGTHS_UM,
        w_um=w_um,
        vds_v=VDS_V,
        vgs_start_v=VGS_START_V,
        vgs_stop_v=VGS_STOP_V,
        vgs_step_v=VGS_STEP_V,
        output=f"gmid_{name}.dat",
        **corner_values(device, corner),
    )
    run_ngspice(deck)
    return reduce_sweep(deck.parent / f"gmid_{name}.dat", device, corner, w_um)


def reduce_sweep(data_path, device, corner, w_um=WIDTH_UM):
    if not data_path.is_file():
        raise CharacterisationError(f"ngspice wrote no sweep data {data_path}")
    lines = data_path.read_text().split("\n")
    header = lines[0].split()
    records = [line.split() for line in lines[1:] if line.strip()]
    expected = vgs_points()
    if len(records) != len(expected):
        raise CharacterisationError(f"{data_path}: {len(records)} sweep points, expected {len(expected)}")
    column = {name: index for index, name in enumerate(header)}

    rows = []
    for index, length in enumerate(LENGTHS_UM, start=1):
        for record, vgs in zip(records, expected):
            values = {name: float(record[column[f"{name}_{index}"]]) for name in ("ids", "gm", "gds", "cgg")}
            if abs(float(record[0]) - vgs) > 1e-6:
                raise CharacterisationError(f"{data_path}: sweep point {record[0]} where {vgs} was expected")
            if min(values["ids"], values["gm"], values["cgg"]) <= 0:
                raise CharacterisationError(
                    f"{device} {corner} L={length} um VGS={vgs} V: non-positive device quantity {values}"
                )
            rows.append(
                {
                    "l_um": length,
                    "vgs_v": vgs,
                    "id_a_per_um": values["ids"] / w_um,
                    "gm_id": values["gm"] / values["ids"],
                    "ft_hz": values["gm"] / (2 * math.pi * values["cgg"]),
                    "gds_id": values["gds"] / values["ids"],
                }
            )
    return rows


def write_gmid_csv(rows, device, corner, out_dir, command, w_um=WIDTH_UM):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{table_name(device, corner, w_um)}.csv"
    lines = [f"# generated by {command} on {datetime.date.today()}; drawn W = {w_um:g} um in one finger, "
             f"|VDS| = {VDS_V:g} V", ",".join(GMID_COLUMNS)]
    for row in rows:
        lines.append(
            ",".join(
                [f"{row['l_um']:g}", f"{row['vgs_v']:.2f}"]
                + [format_number(row[name]) for name in GMID_COLUMNS[2:]]
            )
        )
    path.write_text("\n".join(lines) + "\n")
    return path


def characterise(devices, corners, out_dir=GMID_DIR, run_root=None, command="python -m abbuf.characterise",
                 widths=FINGER_WIDTHS_UM):
    for device in devices:
        check_device(device)
    for corner in corners:
        check_corner(corner)
    run_dir = new_run_dir("gmid", run_root)
    jobs = [(device, corner, w_um) for corner in corners for device in devices for w_um in widths]

    def job(item):
        device, corner, w_um = item
        rows = sweep_device(device, corner, run_dir, w_um)
        return write_gmid_csv(rows, device, corner, out_dir, command, w_um)

    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        paths = list(pool.map(job, jobs))
    return run_dir, paths


def operating_point(device, corner, l_um, vgs_v, run_dir, w_um=WIDTH_UM, vds_v=VDS_V):
    """Drain current and fT (from the AC current gain) of one device, for checking the tables."""
    name = f"op_{device}_{corner}_l{l_um:g}_vgs{vgs_v:g}"
    deck = render(
        "operating_point.sp.j2",
        Path(run_dir) / name / f"{name}.sp",
        l_um=l_um,
        w_um=w_um,
        vgs_v=vgs_v,
        vds_v=vds_v,
        **corner_values(device, corner),
    )
    results = {}
    for line in run_ngspice(deck).splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("id_a", "ft_hz"):
            results[name.strip()] = float(value)
    if set(results) != {"id_a", "ft_hz"}:
        raise CharacterisationError(f"no drain current or fT in the log of {deck}")
    return results


# MOS capacitor C-V

def moscap_points(device="sg13_hv_nmos"):
    """Inversion biases of a C-V sweep; the PMOS, which the cell uses in accumulation too, runs both ways."""
    count = round(MOSCAP_STOP_V / MOSCAP_STEP_V) + 1
    points = [round(index * MOSCAP_STEP_V, 4) for index in range(count)]
    if DEVICES[device][0] == "p":
        points = [-point for point in reversed(points[1:])] + points
    return points


def moscap_sweep(device, corner, run_dir, v_channel_v=0.0):
    values = corner_values(device, corner)
    name = f"moscap_{device}_{corner}_ch{v_channel_v:g}"
    deck = render(
        "moscap_cv.sp.j2",
        run_dir / name / f"{name}.sp",
        w_um=MOSCAP_WIDTH_UM,
        l_um=MOSCAP_LENGTH_UM,
        v_channel_v=v_channel_v,
        v_inv_list=moscap_points(device),
        f_hz=MOSCAP_FREQUENCY_HZ,
        **values,
    )
    return parse_cv(run_ngspice(deck), device, corner, v_channel_v, deck)


def parse_cv(log, device, corner, v_channel_v, source):
    area_um2 = MOSCAP_WIDTH_UM * MOSCAP_LENGTH_UM
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["cv"]:
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            v_inv_v, between_f, gate_f = (float(field) for field in fields[1:])
        except ValueError:
            raise CharacterisationError(f"unparsed C-V line {line!r} in the log of {source}") from None
        if between_f <= 0 or gate_f <= 0:
            raise CharacterisationError(f"non-positive capacitance in {line!r} of {source}")
        rows.append(
            {
                "device": device,
                "corner": corner,
                "v_channel_v": v_channel_v,
                "v_inv_v": v_inv_v,
                "c_ff_per_um2": between_f * 1e15 / area_um2,
                "c_gate_ff_per_um2": gate_f * 1e15 / area_um2,
            }
        )
    expected = moscap_points(device)
    if [row["v_inv_v"] for row in rows] != expected:
        raise CharacterisationError(f"{source}: {len(rows)} C-V points, expected {len(expected)} from "
                                    f"{expected[0]:g} V to {expected[-1]:g} V")
    return rows


def characterise_moscap(out_path=MOSCAP_CSV, run_root=None, command="python -m abbuf.characterise --moscap"):
    run_dir = new_run_dir("moscap", run_root)
    jobs = []
    for corner in MOSCAP_CORNERS:
        jobs.append(("sg13_hv_pmos", corner, 0.0))
        jobs.extend(("sg13_hv_nmos", corner, channel) for channel in MOSCAP_NMOS_CHANNEL_V)

    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        results = list(pool.map(lambda job: moscap_sweep(job[0], job[1], run_dir, job[2]), jobs))

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        f"# generated by {command} on {datetime.date.today()}; W = L = {MOSCAP_WIDTH_UM:g} um, AC at {MOSCAP_FREQUENCY_HZ:g} Hz",
        ",".join(MOSCAP_COLUMNS),
    ]
    for rows in results:
        for row in rows:
            lines.append(
                ",".join(
                    [row["device"], row["corner"], f"{row['v_channel_v']:g}", f"{row['v_inv_v']:.2f}"]
                    + [format_number(row["c_ff_per_um2"]), format_number(row["c_gate_ff_per_um2"])]
                )
            )
    out_path.write_text("\n".join(lines) + "\n")
    return run_dir, out_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.characterise", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="corner (repeatable; default all)")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES), help="device (repeatable; default both)")
    parser.add_argument("--out", type=Path, help="output folder for the gm/ID tables, or the C-V file with --moscap")
    parser.add_argument("--moscap", action="store_true", help="run the MOS capacitor C-V instead of the gm/ID sweep")
    arguments = parser.parse_args(argv)

    command = "python -m abbuf.characterise " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        if arguments.moscap:
            run_dir, path = characterise_moscap(arguments.out or MOSCAP_CSV, command=command.strip())
            print(f"{path} from {run_dir}")
        else:
            corners = arguments.corner or list(CORNERS)
            devices = arguments.device or list(DEVICES)
            run_dir, paths = characterise(devices, corners, arguments.out or GMID_DIR, command=command.strip())
            for path in paths:
                print(f"{path} from {run_dir}")
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
