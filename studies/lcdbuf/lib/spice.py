"""Run one study deck in its own folder through abbuf.ngspice and read back its figures and wrdata tables."""

import pathlib

from abbuf import ngspice

DECK = "deck"


def log_path(folder):
    return pathlib.Path(folder) / f"{DECK}.log"


def run(folder, deck, check=True):
    """Runs the deck as FOLDER/deck.sp and returns its figures and its log (FOLDER/deck.log).

    With check=False a run that ngspice or the deck itself voids still returns the figures its log printed. Only
    the studies that judge such a run themselves pass it, and a run that left no log fails in either case.
    """
    try:
        done = ngspice.run(deck, name=DECK, folder=folder)
    except ngspice.SimulationError:
        path = log_path(folder)
        if check or not path.is_file():
            raise
        log = path.read_text()
        return ngspice.read_figures(log, str(path)), log
    return done.figures, done.log


def table(path):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        parts = line.split()
        if parts:
            rows.append([float(x) for x in parts])
    return rows
