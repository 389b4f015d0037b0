"""The IHP SG13G2 kit as the tool uses it: corners, model lines, devices and the model's fitted ranges.

The corners come from the limits file of the specification, so the tool simulates exactly the corners that
sign-off judges. The fitted ranges and the threshold mismatch coefficients are read from the kit's own model
files under PDK_ROOT, and a kit, file or line that is missing stops the tool with an error naming it.
"""

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from abbuf.spec import read_toml

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
DEFAULT_LIMITS = ROOT / "signoff" / "lcdbuf.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
MOS_LIBRARY = "cornerMOShv.lib"
RESISTOR_LIBRARY = "cornerRES.lib"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temp_c: float
    res: str = "typ"


RESISTOR_CORNERS = ("typ", "bcs", "wcs")


@dataclass(frozen=True)
class MosDevice:
    name: str
    polarity: str
    primitive: str
    min_length_um: float
    max_length_um: float
    min_finger_um: float
    max_finger_um: float
    a_vt_mv_um: float

    def fitted_length(self, l_um):
        return self.min_length_um <= l_um <= self.max_length_um

    def fitted_finger(self, w_um):
        return self.min_finger_um <= w_um <= self.max_finger_um


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / KIT).is_dir():
        raise KitError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def kit_file(*parts):
    path = pdk_root() / KIT / "libs.tech" / "ngspice" / Path(*parts)
    if not path.is_file():
        raise KitError(f"kit file {path} does not exist")
    return path


def spiceinit():
    return kit_file(".spiceinit")


# corners

def corners(limits_path=DEFAULT_LIMITS):
    """Every [[corner]] of the limits file, in its order."""
    path = Path(limits_path)
    if not path.is_file():
        raise KitError(f"limits file {path} does not exist")
    limits = read_toml(path, KitError)
    listed = limits.get("corner")
    if not isinstance(listed, list) or not listed:
        raise KitError(f"{path}: no [[corner]] table")
    found = []
    for index, table in enumerate(listed):
        try:
            corner = Corner(str(table["name"]), str(table["process"]), float(table["vdd"]), float(table["temp"]),
                            str(table.get("res", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{path}: corner {index + 1} lacks or garbles {error}") from None
        if corner.process not in PROCESSES:
            raise KitError(f"{path}: corner {corner.name} has process {corner.process!r}, not one of {', '.join(PROCESSES)}")
        if corner.res not in RESISTOR_CORNERS:
            raise KitError(f"{path}: corner {corner.name} has res {corner.res!r}, not one of {', '.join(RESISTOR_CORNERS)}")
        found.append(corner)
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise KitError(f"{path}: a corner name is repeated in {names}")
    return tuple(found)


def corner(name, limits_path=DEFAULT_LIMITS):
    for listed in corners(limits_path):
        if listed.name == name:
            return listed
    known = ", ".join(listed.name for listed in corners(limits_path))
    raise KitError(f"unknown corner {name!r}; {limits_path} has {known}")


def model_lines(corner_, mismatch=False, resistors=False, temperature=True):
    """The .lib and .temp lines of one corner, for a deck that loads the models once.

    A bench deck that signoff runs leaves the temperature to signoff, so it takes the lines without .temp.
    """
    library = f"mos_{corner_.process}" + ("_mismatch" if mismatch else "")
    lines = [f".lib {MODELS}/{MOS_LIBRARY} {library}"]
    if resistors:
        lines.append(f".lib {MODELS}/{RESISTOR_LIBRARY} res_{corner_.res}")
    if temperature:
        lines.append(f".temp {corner_.temp_c:g}")
    return lines


# devices

PARM_FILE = ("models", "sg13g2_moshv_parm.lib")
MISMATCH_FILE = ("models", "sg13g2_moshv_mismatch.lib")
PRIMITIVES = {"sg13_hv_nmos": ("n", "nsg13_hv_nmos"), "sg13_hv_pmos": ("p", "nsg13_hv_pmos")}
LENGTH_RANGE = re.compile(r"L\s*=\s*\(\s*([\d.]+)\s*-\s*([\d.]+)\s*\)\s*um\s+(nmos|pmos)", re.IGNORECASE)
WIDTH_RANGE = re.compile(r"^\*\s+W\s*=\s*\(\s*([\d.]+)\s*-\s*([\d.]+)\s*\)\s*um", re.IGNORECASE | re.MULTILINE)


def _mismatch_coefficient(text, polarity, path):
    match = re.search(rf"^\.param\s+sg13g2_hv_{polarity}mos_delvto_mm\s*=\s*([-+\d.eE]+)", text, re.MULTILINE)
    if not match:
        raise KitError(f"{path} sets no sg13g2_hv_{polarity}mos_delvto_mm")
    return 1e3 * float(match.group(1))


@lru_cache(maxsize=None)
def _devices(root):
    parm_path = kit_file(*PARM_FILE)
    parm = parm_path.read_text()
    lengths = {kind.lower(): (float(low), float(high)) for low, high, kind in LENGTH_RANGE.findall(parm)}
    widths = WIDTH_RANGE.search(parm)
    if set(lengths) != {"nmos", "pmos"} or widths is None:
        raise KitError(f"{parm_path} does not state the fitted L of both devices and the fitted W")
    mismatch_path = kit_file(*MISMATCH_FILE)
    mismatch = mismatch_path.read_text()
    found = {}
    for name, (polarity, primitive) in PRIMITIVES.items():
        low, high = lengths[f"{polarity}mos"]
        found[name] = MosDevice(name, polarity, primitive, low, high, float(widths.group(1)), float(widths.group(2)),
                                _mismatch_coefficient(mismatch, polarity, mismatch_path))
    return found


def devices():
    return _devices(str(pdk_root()))


def device(name):
    known = devices()
    if name not in known:
        raise KitError(f"the kit has no device {name!r}; known devices: {', '.join(known)}")
    return known[name]
