# ------------------------------------------------------------------------------
# conftest.py    Shared waveform writers of the measurement tests
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def write_raw(path, names, data):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(data, dtype="<f8").tobytes()
    Path(path).write_bytes(blob)
    return path


# Closing rusage lines of an ngspice transient, typed in with the figures of
# a whole-modulator run at tt
RUSAGE_LOG = """\
Total iterations = 192466
Transient iterations = 192336
Circuit Equations = 2297
Transient timepoints = 40515
Accepted timepoints = 31747
Rejected timepoints = 8768
Total analysis time (seconds) = 271.182
Transient analysis time = 270.986
Transient iterations for the last time point = 0
"""


@pytest.fixture
def rusage_text():
    return RUSAGE_LOG


@pytest.fixture
def table_writer():
    return write_table


@pytest.fixture
def raw_writer():
    return write_raw
