"""Run one ngspice deck in its own folder and read back 'name = value' lines and wrdata tables."""

import os
import pathlib
import re
import shutil
import subprocess

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
CORNERS = {
    "tt": ("tt", 27), "ss_m40": ("ss", -40), "ss_85": ("ss", 85), "ff_m40": ("ff", -40),
    "ff_85": ("ff", 85), "sf_m40": ("sf", -40), "sf_85": ("sf", 85), "fs_m40": ("fs", -40), "fs_85": ("fs", 85),
}
VALUE_LINE = re.compile(r"^\s*([-@A-Za-z_][\w\.\(\)\[\]#@:-]*)\s*=\s*([-+0-9.eE]+)\s*$")


def model_lines(corner, mismatch=False):
    process, temp = CORNERS[corner]
    library = f"mos_{process}" + ("_mismatch" if mismatch else "")
    return (f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib {library}\n"
            f".temp {temp}\n.options savecurrents=0\n")


def run(folder, deck, check=True):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "log").write_text(log)
    if check and proc.returncode != 0:
        raise RuntimeError(f"ngspice exited with {proc.returncode}, see {folder / 'log'}")
    return figures(proc.stdout), log


def figures(text):
    """The 'name = value' lines of an ngspice output, by lower-case name."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def table(path):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        parts = line.split()
        if parts:
            rows.append([float(x) for x in parts])
    return rows
