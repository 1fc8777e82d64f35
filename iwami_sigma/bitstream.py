# ------------------------------------------------------------------------------
# bitstream.py    Ones density and mean error of the bitstream
# ------------------------------------------------------------------------------

import numpy as np

from . import PERIOD, MeasurementError
from .waveform import sample


def bits(table, first, count, vdd, name="bs", period=PERIOD):
    """BS read halfway through cycles first .. first + count - 1, where it is valid."""
    times = (np.arange(first, first + count) + 0.5) * period
    levels = sample(table, name, times)
    undecided = np.abs(levels - vdd / 2) < 0.25 * vdd
    if np.any(undecided):
        cycle = first + int(np.argmax(undecided))
        raise MeasurementError(f"{name} is {levels[undecided][0]:.3f} V in cycle {cycle}, neither 0 nor 1")
    return (levels > vdd / 2).astype(int)


def density(values):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasurementError("no bits")
    if not np.all((values == 0) | (values == 1)):
        raise MeasurementError("bits must be 0 or 1")
    return float(values.mean())


def mean_fs(values):
    """Bitstream mean in FS units, where a one stands for +1 FS and a zero for -1 FS."""
    return 2 * density(values) - 1
