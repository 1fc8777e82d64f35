# ------------------------------------------------------------------------------
# startup.py    Cycles until both op-amp output common modes settle
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import PERIOD, MeasurementError
from .waveform import read_table, sample

BAND = 0.05


def settle_cycles(errors, first_cycle, band=BAND):
    """Cycles after first_cycle until every later error stays within band; errors[k] belongs to cycle k."""
    errors = np.abs(np.asarray(errors, dtype=float))
    if first_cycle >= len(errors):
        raise MeasurementError("the run ends before the supply ramp does")
    outside = np.flatnonzero(errors[first_cycle:] > band)
    if outside.size and outside[-1] == len(errors) - first_cycle - 1:
        raise MeasurementError(f"the common mode is still {errors[-1]:.3f} V off in the last cycle")
    return 0 if not outside.size else int(outside[-1] + 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up of the op-amp output common modes.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--table", default="startup.txt")
    parser.add_argument("--ramp", type=float, default=2e-6)
    parser.add_argument("--phase", type=float, default=0.45, help="point of each cycle that is sampled")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        raise SystemExit("startup: no run folder (SIGNOFF_DIR)")
    try:
        table = read_table(Path(arguments.dir) / arguments.table)
        cycles = int(table["time"][-1] / PERIOD)
        times = (np.arange(cycles) + arguments.phase) * PERIOD
        vcm = sample(table, "vcm", times)
        worst = np.zeros(cycles)
        for positive, negative in (("y1p", "y1n"), ("y2p", "y2n")):
            common = (sample(table, positive, times) + sample(table, negative, times)) / 2
            worst = np.maximum(worst, np.abs(common - vcm))
        first = int(np.ceil(arguments.ramp / PERIOD))
        cycles_needed = settle_cycles(worst, first)
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"cm_error_last_mv = {worst[-1] * 1e3:.2f}")
    print(f"settle_cycles = {cycles_needed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
