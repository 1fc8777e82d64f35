# ------------------------------------------------------------------------------
# flow_bench.py    Routed sequencer slack and rule violations
# ------------------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run_flow.sh"
REPORT = Path("reports") / "sky130hd" / "test_sequencer" / "base" / "figures.txt"

CORNERS = ("slow", "fast")
SLACKS = tuple(f"{check}_{corner}" for corner in CORNERS for check in ("setup", "hold"))
COUNTS = ("route_drc", "antenna", "max_slew", "max_capacitance", "max_fanout")

# Any slack this large means that no path was timed
UNTIMED_NS = 1e6


def read_report(path):
    """Slacks (ns) and violation counts by name, each present exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no figures report")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in SLACKS + COUNTS:
            raise MeasurementError(f"{path}:{number}: unreadable line '{line}'")
        name, text = fields
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text) if name in SLACKS else int(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {name} is '{text}', not a number") from None
        if name in SLACKS and not (math.isfinite(value) and abs(value) < UNTIMED_NS):
            raise MeasurementError(f"{path}:{number}: {name} is {text}, so no path was timed")
        if name in COUNTS and value < 0:
            raise MeasurementError(f"{path}:{number}: {name} is negative")
        values[name] = value
    missing = [name for name in SLACKS + COUNTS if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return values


def figures(values):
    return {
        "slack_ns": min(values[name] for name in SLACKS),
        "violations": sum(values[name] for name in COUNTS),
    }


def run_flow(work):
    """Runs the flow from scratch in work and returns its figures report."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    report = work / REPORT
    report.unlink(missing_ok=True)
    done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=subprocess.DEVNULL)
    if done.returncode != 0:
        raise MeasurementError(f"the flow failed with exit code {done.returncode}, see {work}/flow.log")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and violations of the routed test sequencer.")
    parser.add_argument("--work", help="flow folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--report", help="read this figures report and run no flow")
    arguments = parser.parse_args(argv)
    try:
        if arguments.report:
            report = Path(arguments.report)
        else:
            work = arguments.work
            if not work:
                work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
            report = run_flow(work)
        values = figures(read_report(report))
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"slack_ns = {values['slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
