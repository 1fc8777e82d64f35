# ------------------------------------------------------------------------------
# testmode.py    Ones counts of the test-mode bench
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from . import RESET_RELEASE_CYCLE, MeasurementError
from .bitstream import bits
from .waveform import read_table

# the sequencer's SETTLE_CYCLES and COUNT_CYCLES: it settles before each count
SETTLE = 16
LENGTH = 128
WINDOWS = {"count_high": RESET_RELEASE_CYCLE + SETTLE,
           "count_low": RESET_RELEASE_CYCLE + 2 * SETTLE + LENGTH}
CYCLES = WINDOWS["count_low"] + LENGTH


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ones in the two counted windows of the test-mode bench.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--table", default="testmode.txt")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    arguments = parser.parse_args(argv)
    if not arguments.dir or arguments.vdd != arguments.vdd:
        raise SystemExit("testmode: no run folder or supply (SIGNOFF_DIR, SIGNOFF_VDD)")
    try:
        table = read_table(Path(arguments.dir) / arguments.table)
        counts = {name: int(bits(table, first, LENGTH, arguments.vdd).sum()) for name, first in WINDOWS.items()}
    except MeasurementError as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
