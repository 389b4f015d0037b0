"""The one way the tool, its tests and its studies start ngspice.

A run gets a folder of its own under build/runs/, the kit's .spiceinit with one simulation thread, PDK set to the
kit and ngspice in batch. Its log is kept in the folder and read back. Any error line of the log fails the run,
and so does a figure that is asked for and not printed, or printed garbled. A deck is either given as text or
rendered from a Jinja2 template with StrictUndefined.
"""

import datetime
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from abbuf import kit

RUN_ROOT = kit.ROOT / "build" / "runs"
TEMPLATES = kit.ROOT / "templates"
# a hung ngspice becomes a failure; no work is bounded by it
HANG_SECONDS = 1800

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(
    r"^\s*(error\b|fatal\b|.*\bcannot find\b|.*\bcould not find\b|.*\bunknown (model|subckt|subcircuit)\b"
    r"|.*\btoo many (iterations|nodes)\b|.*\btimestep too small\b|.*\bsimulation interrupted\b)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    folder: Path
    deck: Path
    log: str
    figures: dict = field(default_factory=dict)

    def __getitem__(self, name):
        if name not in self.figures:
            raise SimulationError(f"{self.deck}: ngspice printed no {name} (log {self.log_path})")
        return self.figures[name]

    @property
    def log_path(self):
        return self.deck.with_suffix(".log")


def render(template, **values):
    """Renders templates/TEMPLATE (a path below templates/, or an absolute path)."""
    path = Path(template)
    if not path.is_absolute():
        path = TEMPLATES / path
    if not path.is_file():
        raise SimulationError(f"no deck template {path}")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(path.parent),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        return environment.get_template(path.name).render(**values)
    except jinja2.UndefinedError as error:
        raise SimulationError(f"{path}: {error}") from None


def run_folder(kind, run_root=None):
    """A new folder build/runs/KIND/KIND-STAMP-XXXX, or run_root/KIND-... when run_root is given."""
    parent = Path(run_root) if run_root else RUN_ROOT / kind
    parent.mkdir(parents=True, exist_ok=True)
    stamp = datetime.datetime.now().strftime("%Y%m%d-%H%M%S")
    return Path(tempfile.mkdtemp(prefix=f"{kind}-{stamp}-", dir=parent))


def error_lines(log, allowed=()):
    """The log lines that void a run, except those matching one of the allowed patterns."""
    found = []
    for line in log.splitlines():
        if ERROR_LINE.match(line) and not any(re.search(pattern, line) for pattern in allowed):
            found.append(line.strip())
    return found


def read_figures(log, source="the log"):
    """Every 'name = value' line, by lower-case name; a value that is not a finite number fails."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"{source}: garbled figure {line.strip()!r}")
        figures[name] = value
    return figures


def run(deck, name="deck", folder=None, kind="misc", expect=(), allowed_errors=(), init_lines=(), files=None,
        hang_seconds=HANG_SECONDS):
    """Runs one deck and returns its Run.

    deck is the deck's text. The run goes into folder (emptied first) or a new folder under build/runs/KIND.
    expect names the figures that must be printed. files maps extra file names to their text, written beside
    the deck. init_lines are appended to the kit's .spiceinit (an osdi line, for example).
    """
    if folder is None:
        folder = run_folder(kind)
    else:
        folder = Path(folder)
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    init = kit.spiceinit().read_text().rstrip("\n") + "\n" + "\n".join(("set num_threads=1", *init_lines)) + "\n"
    (folder / ".spiceinit").write_text(init)
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)

    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=hang_seconds)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path}: ngspice did not finish within {hang_seconds} s") from None
    log = done.stdout + done.stderr
    deck_path.with_suffix(".log").write_text(log)

    if done.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with {done.returncode} (log {deck_path.with_suffix('.log')})")
    errors = error_lines(log, allowed_errors)
    if errors:
        raise SimulationError(f"{deck_path}: {errors[0]!r} (log {deck_path.with_suffix('.log')})")

    result = Run(folder, deck_path, log, read_figures(done.stdout, str(deck_path)))
    for figure in expect:
        result[figure]
    return result


def run_template(template, values, name="deck", folder=None, kind="misc", expect=(), **options):
    return run(render(template, **values), name=name, folder=folder, kind=kind, expect=expect, **options)
