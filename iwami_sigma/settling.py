# ------------------------------------------------------------------------------
# settling.py    Settling time of the first integrator
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import PERIOD, MeasurementError
from .waveform import read_table, sample

MINIMUM_STEP = 0.01


def settle_time(time, value, start, end, tolerance=1e-3):
    """Time from start until the value stays within tolerance of its step, the step ending at end."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasurementError(f"window {start:g} s to {end:g} s lies outside the run")
    inside = (time > start) & (time <= end)
    if inside.sum() < 10:
        raise MeasurementError(f"fewer than 10 samples from {start:g} s to {end:g} s")
    initial, final = np.interp([start, end], time, value)
    step = final - initial
    if abs(step) < MINIMUM_STEP:
        raise MeasurementError(f"step of {step:.4f} V is too small to time")
    outside = inside & (np.abs(value - final) > tolerance * abs(step))
    if not outside.any():
        return 0.0, step
    last = np.flatnonzero(outside)[-1]
    # the crossing into the band lies between the last sample outside and the next
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(value[last] - final), abs(value[last + 1] - final)
    band = tolerance * abs(step)
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start), step


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of y1 in the integrating phases of the settling bench.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--table", default="settling.txt")
    parser.add_argument("--cycles", type=int, nargs="+", default=[16, 17, 18, 19])
    parser.add_argument("--after-reset", type=int, nargs="*", default=[8, 9, 10, 11],
                        help="cycles just after the reset, printed apart")
    parser.add_argument("--guard", type=float, default=1e-9, help="end of the window before CLK rises")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        raise SystemExit("settling: no run folder (SIGNOFF_DIR)")
    try:
        table = read_table(Path(arguments.dir) / arguments.table)
        if "y1" not in table:
            raise MeasurementError("the table has no vector y1")
        def timed(cycles):
            return [settle_time(table["time"], table["y1"], (cycle + 0.5) * PERIOD, (cycle + 1) * PERIOD - arguments.guard)
                    for cycle in cycles]

        results = timed(arguments.cycles)
        early = timed(arguments.after_reset)
    except MeasurementError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    for cycle, (seconds, step) in zip(arguments.after_reset + arguments.cycles, early + results):
        print(f"cycle {cycle}: step {step:+.4f} V, settles in {seconds * 1e9:.2f} ns")
    if early:
        print(f"settle_after_reset_ns = {max(seconds for seconds, _ in early) * 1e9:.3f}")
    print(f"settle_ns = {max(seconds for seconds, _ in results) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
