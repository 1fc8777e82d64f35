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


def ideal_loop(x, cycles, y1=0.0, y2=0.0):
    """Bits and states of the ideal loop at input x (FS), from the given states.

    v = sign(y2), y1 += (x - v)/4, y2 += y1/2 - v/4, so the states listed are
    those at which each bit is decided."""
    x = np.broadcast_to(np.asarray(x, dtype=float), (cycles,))
    bit = np.zeros(cycles, dtype=int)
    first = np.zeros(cycles)
    second = np.zeros(cycles)
    for n in range(cycles):
        v = 1.0 if y2 >= 0 else -1.0
        bit[n], first[n], second[n] = int(v > 0), y1, y2
        y1, y2 = y1 + (x[n] - v) / 4, y2 + y1 / 2 - v / 4
    return bit, first, second
