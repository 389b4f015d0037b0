"""Interpolates the gm/ID tables that abbuf.characterise writes.

A table holds one device at one corner on a grid of L and VGS. For a requested L and gm/ID we interpolate the
curve of each bracketing length in gm/ID, on its part above the weak-inversion peak where gm/ID falls steadily
with VGS, and then between the two lengths in log L. ID/W, fT and gds/ID are interpolated on a log scale, VGS
linearly. A point outside the table raises TableError, and nothing is extrapolated. A length outside the range
that the kit fitted the model for is refused as well, even where a table carries it.
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from abbuf.characterise import (CORNERS, DEVICES, FINGER_WIDTHS_UM, GMID_COLUMNS, GMID_DIR, MOSCAP_COLUMNS, MOSCAP_CSV,
                                WIDTH_UM, table_name)
from abbuf.netlist import MAX_GATE_LENGTH_UM, MIN_GATE_LENGTH_UM

FITTED_LENGTH_UM = {device: (MIN_GATE_LENGTH_UM[device], MAX_GATE_LENGTH_UM) for device in DEVICES}


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    """One length's falling branch, ordered by rising gm/ID."""

    l_um: float
    gm_id: np.ndarray
    vgs_v: np.ndarray
    log_id: np.ndarray
    log_ft: np.ndarray
    gds_id: np.ndarray


@dataclass(frozen=True)
class DevicePoint:
    device: str
    corner: str
    l_um: float
    gm_id: float
    id_a_per_um: float
    vgs_v: float
    ft_hz: float
    gds_id: float


def table_path(device, corner, table_dir=GMID_DIR, finger_um=WIDTH_UM):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; tables are made for {', '.join(DEVICES)}")
    path = Path(table_dir) / f"{table_name(device, corner, finger_um)}.csv"
    if not path.is_file():
        present = sorted(p.stem[len(device) + 1 :] for p in Path(table_dir).glob(f"{device}_*.csv"))
        known = "" if corner in CORNERS else f" ({corner!r} is not a characterised corner)"
        raise TableError(
            f"no gm/ID table for {device} at corner {corner!r}{known}: {path} does not exist; "
            f"tables present for {', '.join(present) or 'no corner'}"
        )
    return path


def records(path, columns):
    """Yields (line number, fields) of each data row of a table whose header must be exactly columns."""
    header_seen = False
    with open(path, newline="") as handle:
        for number, record in enumerate(csv.reader(handle), start=1):
            if not record or record[0].lstrip().startswith("#"):
                continue
            if not header_seen:
                if tuple(field.strip() for field in record) != columns:
                    raise TableError(f"{path}:{number}: header {record} is not {list(columns)}")
                header_seen = True
                continue
            if len(record) != len(columns):
                raise TableError(f"{path}:{number}: {len(record)} fields where {len(columns)} are expected")
            yield number, record
    if not header_seen:
        raise TableError(f"{path}: no header line")


def read_table(path):
    """Reads a table into {l_um: rows}, each row a tuple in GMID_COLUMNS order."""
    by_length = {}
    for number, record in records(path, GMID_COLUMNS):
        try:
            values = tuple(float(field) for field in record)
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed row {','.join(record)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: non-finite value in {','.join(record)!r}")
        l_um, _, id_a_per_um, gm_id, ft_hz, _ = values
        if min(l_um, id_a_per_um, gm_id, ft_hz) <= 0:
            raise TableError(f"{path}:{number}: L, ID/W, gm/ID and fT must be positive in {','.join(record)!r}")
        by_length.setdefault(l_um, []).append(values)
    if len(by_length) < 2:
        raise TableError(f"{path}: {len(by_length)} lengths, at least 2 are needed")
    return by_length


def falling_branch(path, l_um, rows):
    rows = sorted(rows, key=lambda row: row[1])
    vgs = [row[1] for row in rows]
    if len(set(vgs)) != len(vgs):
        raise TableError(f"{path}: repeated VGS at L = {l_um:g} um")

    # keep the points from the gm/ID peak upward in VGS where gm/ID still falls
    gm_id = [row[3] for row in rows]
    start = int(np.argmax(gm_id))
    kept = [rows[start]]
    for row in rows[start + 1 :]:
        if row[3] < kept[-1][3]:
            kept.append(row)
    if len(kept) < 2:
        raise TableError(f"{path}: gm/ID never falls with VGS at L = {l_um:g} um")

    kept.reverse()
    columns = np.array(kept)
    return Curve(
        l_um=l_um,
        gm_id=columns[:, 3],
        vgs_v=columns[:, 1],
        log_id=np.log(columns[:, 2]),
        log_ft=np.log(columns[:, 4]),
        gds_id=columns[:, 5],
    )


def load_curves(device, corner, table_dir=GMID_DIR, finger_um=WIDTH_UM):
    path = table_path(device, corner, table_dir, finger_um)
    return path, curves_of(path, path.stat().st_mtime_ns)


@lru_cache(maxsize=None)
def curves_of(path, mtime_ns):
    by_length = read_table(path)
    return tuple(falling_branch(path, l_um, rows) for l_um, rows in sorted(by_length.items()))


def curve_point(path, curve, gm_id):
    low, high = curve.gm_id[0], curve.gm_id[-1]
    if not low <= gm_id <= high:
        raise TableError(
            f"gm/ID = {gm_id:g} /V is outside {path.name} at L = {curve.l_um:g} um "
            f"({low:g} /V to {high:g} /V)"
        )
    index = int(np.searchsorted(curve.gm_id, gm_id))
    pair = slice(max(index - 1, 0), index + 1)
    gds_pair = curve.gds_id[pair]
    if np.any(gds_pair <= 0):
        raise TableError(
            f"{path.name} has non-positive gds/ID at L = {curve.l_um:g} um near gm/ID = {gm_id:g} /V; "
            "the model is outside its fitted range there"
        )
    return np.array(
        [
            np.interp(gm_id, curve.gm_id, curve.vgs_v),
            np.interp(gm_id, curve.gm_id, curve.log_id),
            np.interp(gm_id, curve.gm_id, curve.log_ft),
            np.interp(gm_id, curve.gm_id[pair], np.log(gds_pair)),
        ]
    )


def fitted(device, l_um):
    shortest, longest = FITTED_LENGTH_UM[device]
    return shortest <= l_um <= longest


def fitted_range(device):
    shortest, longest = FITTED_LENGTH_UM[device]
    return f"the fitted range of the {device} model ({shortest:g} um to {longest:g} um)"


def log_bracket(grid, value):
    """Indices of the grid points around value and their weights, linear in log; one point when value is on the grid.

    The caller has checked that value lies inside the grid.
    """
    upper = int(np.searchsorted(grid, value))
    if grid[upper] == value:
        return [(upper, 1.0)]
    weight = math.log(value / grid[upper - 1]) / math.log(grid[upper] / grid[upper - 1])
    return [(upper - 1, 1 - weight), (upper, weight)]


def length_weights(path, curves, l_um):
    """The curves of the tabled lengths around l_um and their weights."""
    lengths = [curve.l_um for curve in curves]
    if not lengths[0] <= l_um <= lengths[-1]:
        raise TableError(f"L = {l_um:g} um is outside {path.name} ({lengths[0]:g} um to {lengths[-1]:g} um)")
    return [(curves[index], weight) for index, weight in log_bracket(lengths, l_um)]


def finger_weights(finger_um):
    """The tabled finger widths around finger_um and their weights, linear in log W."""
    widths = sorted(FINGER_WIDTHS_UM)
    if not widths[0] <= finger_um <= widths[-1]:
        raise TableError(f"finger width {finger_um:g} um is outside the tables ({widths[0]:g} um to {widths[-1]:g} um)")
    return [(widths[index], weight) for index, weight in log_bracket(widths, finger_um)]


def lookup(device, corner, l_um, gm_id, table_dir=GMID_DIR, finger_um=WIDTH_UM):
    """Device figures at channel length l_um (um) and the given gm/ID (1/V), per um of drawn width.

    finger_um is the drawn width of one finger; between tabled widths the figures are interpolated in log W.
    """
    weights = finger_weights(finger_um)
    if len(weights) == 2:
        points = [lookup(device, corner, l_um, gm_id, table_dir, width) for width, _ in weights]
        (_, low), (_, high) = weights

        def blend(name, log=True):
            a, b = getattr(points[0], name), getattr(points[1], name)
            return math.exp(low * math.log(a) + high * math.log(b)) if log else low * a + high * b

        return DevicePoint(device, corner, l_um, gm_id, blend("id_a_per_um"), blend("vgs_v", log=False),
                           blend("ft_hz"), blend("gds_id"))
    path, curves = load_curves(device, corner, Path(table_dir), finger_um)
    if not fitted(device, l_um):
        raise TableError(f"L = {l_um:g} um is outside {fitted_range(device)}")
    pairs = length_weights(path, curves, l_um)

    # a stale table may bracket a fitted length with an unfitted one
    for neighbour, _ in pairs:
        if len(pairs) == 2 and not fitted(device, neighbour.l_um):
            raise TableError(
                f"{path.name} brackets L = {l_um:g} um with its row at L = {neighbour.l_um:g} um, "
                f"outside {fitted_range(device)}"
            )
    values = sum(weight * curve_point(path, curve, gm_id) for curve, weight in pairs)

    vgs_v, log_id, log_ft, log_gds_id = values
    return DevicePoint(
        device=device,
        corner=corner,
        l_um=l_um,
        gm_id=gm_id,
        id_a_per_um=math.exp(log_id),
        vgs_v=float(vgs_v),
        ft_hz=math.exp(log_ft),
        gds_id=math.exp(log_gds_id),
    )


def _gm_id_where(path, curve, column, value, name):
    """The gm/ID at which a monotonic column of one length's branch takes value."""
    values = getattr(curve, column)
    order = np.argsort(values)
    low, high = values[order[0]], values[order[-1]]
    if not low <= value <= high:
        raise TableError(f"{name} is outside {path.name} at L = {curve.l_um:g} um")
    return float(np.interp(value, values[order], curve.gm_id[order]))


def _by(device, corner, l_um, column, value, name, table_dir, finger_um=WIDTH_UM):
    weights = finger_weights(finger_um)
    if len(weights) == 2:
        gm_id = sum(weight * _by(device, corner, l_um, column, value, name, table_dir, width).gm_id
                    for width, weight in weights)
        return lookup(device, corner, l_um, gm_id, table_dir, finger_um)
    path, curves = load_curves(device, corner, Path(table_dir), finger_um)
    gm_id = sum(weight * _gm_id_where(path, curve, column, value, name)
                for curve, weight in length_weights(path, curves, l_um))
    return lookup(device, corner, l_um, gm_id, table_dir, finger_um)


def lookup_density(device, corner, l_um, id_a_per_um, table_dir=GMID_DIR, finger_um=WIDTH_UM):
    """Device figures at channel length l_um and the drain current per um of width."""
    if id_a_per_um <= 0:
        raise TableError(f"ID/W = {id_a_per_um:g} A/um must be positive")
    return _by(device, corner, l_um, "log_id", math.log(id_a_per_um), f"ID/W = {id_a_per_um:.4g} A/um", table_dir,
               finger_um)


def lookup_vgs(device, corner, l_um, vgs_v, table_dir=GMID_DIR, finger_um=WIDTH_UM):
    """Device figures at channel length l_um and gate-source voltage vgs_v (magnitude)."""
    return _by(device, corner, l_um, "vgs_v", vgs_v, f"VGS = {vgs_v:.4g} V", table_dir, finger_um)


# MOS capacitor C-V

def read_moscap(path=MOSCAP_CSV):
    """Reads the C-V table into {(device, corner, v_channel_v): (v_inv_v array, c_ff_per_um2 array)}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no MOS capacitor table: {path} does not exist")
    sweeps = {}
    for number, record in records(path, MOSCAP_COLUMNS):
        try:
            v_channel_v, v_inv_v, c_ff_per_um2 = (float(field) for field in record[2:5])
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed row {','.join(record)!r}") from None
        if not (math.isfinite(v_inv_v) and math.isfinite(c_ff_per_um2) and c_ff_per_um2 > 0):
            raise TableError(f"{path}:{number}: bad value in {','.join(record)!r}")
        sweeps.setdefault((record[0], record[1], v_channel_v), []).append((v_inv_v, c_ff_per_um2))
    if not sweeps:
        raise TableError(f"{path}: no C-V rows")
    result = {}
    for key, points in sweeps.items():
        points.sort()
        v_inv = np.array([point[0] for point in points])
        if np.any(np.diff(v_inv) <= 0):
            raise TableError(f"{path}: repeated inversion bias in {key}")
        result[key] = (v_inv, np.array([point[1] for point in points]))
    return result


def moscap_capacitance(device, corner, v_inv_v, v_channel_v=0.0, path=MOSCAP_CSV):
    """Capacitance between the two nodes of a MOS capacitor in fF/um2 of drawn gate area.

    v_inv_v is the inversion bias (gate above channel for the NMOS, well above gate for the PMOS) and
    v_channel_v the NMOS drain-source level above VSS. The PMOS sits in its own well, so only 0 V is tabled.
    """
    sweeps = read_moscap(path)
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; C-V is tabled for {', '.join(DEVICES)}")
    channels = sorted(key[2] for key in sweeps if key[:2] == (device, corner))
    if not channels:
        raise TableError(f"no C-V of {device} at corner {corner!r} in {path}")
    if not channels[0] <= v_channel_v <= channels[-1]:
        raise TableError(
            f"channel level {v_channel_v:g} V is outside the C-V of {device} at {corner} "
            f"({channels[0]:g} V to {channels[-1]:g} V)"
        )

    def at_channel(channel):
        v_inv, capacitance = sweeps[(device, corner, channel)]
        if not v_inv[0] <= v_inv_v <= v_inv[-1]:
            raise TableError(
                f"inversion bias {v_inv_v:g} V is outside the C-V of {device} at {corner} "
                f"({v_inv[0]:g} V to {v_inv[-1]:g} V)"
            )
        return float(np.interp(v_inv_v, v_inv, capacitance))

    upper = int(np.searchsorted(channels, v_channel_v))
    if channels[upper] == v_channel_v:
        return at_channel(channels[upper])
    low, high = channels[upper - 1], channels[upper]
    weight = (v_channel_v - low) / (high - low)
    return (1 - weight) * at_channel(low) + weight * at_channel(high)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.lookup", description="Interpolates a gm/ID table.")
    parser.add_argument("device")
    parser.add_argument("corner")
    parser.add_argument("l_um", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("--tables", type=Path, default=GMID_DIR)
    arguments = parser.parse_args(argv)
    try:
        point = lookup(arguments.device, arguments.corner, arguments.l_um, arguments.gm_id, arguments.tables)
    except TableError as error:
        print(f"lookup: {error}", file=sys.stderr)
        return 1
    print(f"ID/W = {point.id_a_per_um:.4g} A/um")
    print(f"VGS = {point.vgs_v:.4g} V")
    print(f"fT = {point.ft_hz:.4g} Hz")
    print(f"gds/ID = {point.gds_id:.4g} /V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
