# ------------------------------------------------------------------------------
# comparator_bench.py    Comparator thresholds after held inputs
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from . import MeasurementError
from .characterise import HELD_LARGEST, HELD_USUAL, comparator


def name(level):
    return f"threshold_after_{'plus' if level > 0 else 'minus'}_{abs(level) * 1e3:.0f}_mv"


def figures(found):
    """Printed figures: each threshold, the offset, and the largest shift of
    the threshold with the previous decision."""
    values = {name(level): 1e3 * value for level, value in found["thresholds_v"].items()}
    for size, pull in found["pull_v"].items():
        values[f"pull_after_{size * 1e3:.0f}_mv"] = 1e3 * pull
    values["offset_mv"] = 1e3 * found["offset_v"]
    values["pull_max_mv"] = 1e3 * max(abs(pull) for pull in found["pull_v"].values())
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        values = figures(comparator(header, netlist, folder, vdd, held=HELD_USUAL + HELD_LARGEST))
    except (KeyError, ValueError) as error:
        print(f"comparator: missing or bad setting {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
