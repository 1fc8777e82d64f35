# ------------------------------------------------------------------------------
# settling.py    Settling time of the first integrator
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import PERIOD, MeasurementError
from .waveform import read_table

MINIMUM_STEP = 0.01
LONG_PHASE = 2.0


def settle_time(time, value, start, end, tolerance=1e-3, final=None):
    """Time from start until the value stays within tolerance of its settled value.

    The settled value is final where given, else the value at end. A step that
    is still outside the band at end gives the whole window and False."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasurementError(f"window {start:g} s to {end:g} s lies outside the run")
    inside = (time > start) & (time <= end)
    if inside.sum() < 10:
        raise MeasurementError(f"fewer than 10 samples from {start:g} s to {end:g} s")
    initial, last_value = np.interp([start, end], time, value)
    if final is None:
        final = last_value
    step = final - initial
    if abs(step) < MINIMUM_STEP:
        raise MeasurementError(f"step of {step:.4f} V is too small to time")
    band = tolerance * abs(step)
    if abs(last_value - final) > band:
        return float(end - start), step, False
    outside = inside & (np.abs(value - final) > band)
    if not outside.any():
        return 0.0, step, True
    last = np.flatnonzero(outside)[-1]

    # the crossing into the band lies between the last sample outside and the next
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(value[last] - final), abs(value[last + 1] - final)
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start), step, True


def held_steps(table, cycles, long_phase=LONG_PHASE, guard=1e-9):
    """Change of y1 over each cycle's integrating phase when that phase is held long_phase times longer."""
    cycle = PERIOD / 2 * (1 + long_phase)
    starts = np.array([index * cycle + PERIOD / 2 for index in cycles])
    ends = np.array([(index + 1) * cycle - guard for index in cycles])
    if starts.min() < table["time"][0] or ends.max() > table["time"][-1]:
        raise MeasurementError("the held run ends before its last timed step")

    return np.interp(ends, table["time"], table["y1"]) - np.interp(starts, table["time"], table["y1"])


def time_steps(table, long_table, cycles, guard=1e-9):
    """Settling time, step and whether it settled, for each cycle, against the held run's step."""
    # both runs cover the same number of cycles, so a held run of another
    # length means that the deck holds the phase for another time
    held_cycle = PERIOD / 2 * (1 + LONG_PHASE)
    expected = round(table["time"][-1] / PERIOD) * held_cycle
    if abs(long_table["time"][-1] - expected) > held_cycle / 4:
        raise MeasurementError(f"the held run ends at {long_table['time'][-1]:g} s, not near {expected:g} s")
    results = []
    for cycle, change in zip(cycles, held_steps(long_table, cycles, guard=guard)):
        start, end = (cycle + 0.5) * PERIOD, (cycle + 1) * PERIOD - guard
        initial = float(np.interp(start, table["time"], table["y1"]))
        results.append(settle_time(table["time"], table["y1"], start, end, final=initial + change))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of y1 in the integrating phases of the settling bench.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--table", default="settling.txt")
    parser.add_argument("--long-table", default="settling_long.txt")
    parser.add_argument("--after-reset", type=int, nargs="+", default=[12, 13, 14, 15])
    parser.add_argument("--cycles", type=int, nargs="+", default=[18, 19, 20, 21])
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        raise SystemExit("settling: no run folder (SIGNOFF_DIR)")
    try:
        tables = [read_table(Path(arguments.dir) / name) for name in (arguments.table, arguments.long_table)]
        for table in tables:
            if "y1" not in table:
                raise MeasurementError("a table has no vector y1")
        early = time_steps(*tables, arguments.after_reset)
        later = time_steps(*tables, arguments.cycles)
    except MeasurementError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    for cycle, (seconds, step, settled) in zip(arguments.after_reset + arguments.cycles, early + later):
        note = "" if settled else ", not settled within the phase"
        print(f"cycle {cycle}: step {step:+.4f} V, settles in {seconds * 1e9:.2f} ns{note}")
    print(f"settle_after_reset_ns = {max(seconds for seconds, _, _ in early) * 1e9:.3f}")
    print(f"settle_ns = {max(seconds for seconds, _, _ in early + later) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
