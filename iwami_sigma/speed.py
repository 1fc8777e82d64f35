# ------------------------------------------------------------------------------
# speed.py    CPU seconds per cycle of a whole-modulator run
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from . import COUNTED_CYCLES, FIRST_COUNTED_CYCLE, MeasurementError

CPU = re.compile(r"Total (?:analysis|CPU) time \(seconds\) = ([0-9.eE+-]+)")


def cpu_seconds(log_text):
    found = CPU.findall(log_text)
    if not found:
        raise MeasurementError("the log holds no CPU time")
    return float(found[-1])


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m iwami_sigma.speed BUILD_FOLDER CORNER")
    # signoff names a run folder after its corner and its input, as tt_vin_fs_0.5
    logs = sorted(log for log in Path(argv[0]).glob("**/modulator.log")
                  if log.parent.name == argv[1] or log.parent.name.startswith(f"{argv[1]}_"))
    if not logs:
        print(f"speed: no modulator.log for corner {argv[1]} under {argv[0]}", file=sys.stderr)
        return 1
    cycles = FIRST_COUNTED_CYCLE + COUNTED_CYCLES
    for log in logs:
        try:
            seconds = cpu_seconds(log.read_text(errors="replace"))
        except MeasurementError as error:
            print(f"speed: {log}: {error}", file=sys.stderr)
            return 1
        print(f"{argv[1]}: {seconds:.1f} CPU s for {cycles} cycles, {seconds / cycles:.3f} s per cycle ({log})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
