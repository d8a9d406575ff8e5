# ----------------------------------------------------------------------------
# wavefiles.py   Waveform files and printed figures for the tests
# ----------------------------------------------------------------------------

import numpy as np


def write_wrdata(path, time, waves, names):
    """A file as ngspice's wrdata writes it, a time column before every vector."""
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


def figures_printed(text):
    """The 'name = value' lines of a bench's output."""
    lines = [line.split(" = ") for line in text.strip().splitlines()]
    return {name: float(value) for name, value in lines}
