# ------------------------------------------------------------------------------
# logic_bench.py    Sequencer benches in Icarus, total failures
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "test_sequencer.sv"
MODEL = ROOT / "model" / "modulator_model.sv"

# Each bench is its own top module and prints one result line
BENCHES = {
    "test_sequencer_tb": [ROOT / "benches" / "test_sequencer_tb.sv", MODEL, SEQUENCER],
    "test_sequencer_reset_tb": [ROOT / "benches" / "test_sequencer_reset_tb.sv", SEQUENCER],
}

RESULT = re.compile(r"(\w+): (\d+) failures in (\d+) checks")


def failures(name, text):
    """Failures in the log of bench name, which must end its run with one result line."""
    found = []
    for line in text.splitlines():
        if "failures" not in line:
            continue
        match = RESULT.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"{name}: unreadable result line '{line.strip()}'")
        found.append(match)
    if not found:
        raise MeasurementError(f"{name}: no result line, so the run did not finish")
    if len(found) > 1:
        raise MeasurementError(f"{name}: {len(found)} result lines")
    bench, count, checks = found[0].groups()
    if bench != name:
        raise MeasurementError(f"{name}: the result line is that of {bench}")
    if int(checks) == 0:
        raise MeasurementError(f"{name}: nothing was checked")
    return int(count)


def total(logs):
    """Failures of every bench, from a log for each name."""
    return sum(failures(name, text) for name, text in logs.items())


def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasurementError(f"{name} is not installed")
    return path


def simulate(name, sources, folder):
    """Compiles and runs one bench in folder and returns its log."""
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise MeasurementError(f"{name}: no {', '.join(missing)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    image.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    command = [tool("iverilog"), "-g2012", "-Wall", "-s", name, "-o", str(image)] + [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise MeasurementError(f"{name} does not compile, see {folder / (name + '.compile.log')}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasurementError(f"{name} stopped with exit code {ran.returncode}, see {log}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Failures of the sequencer bench and of its reset test.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"
    try:
        logs = {name: simulate(name, sources, folder) for name, sources in BENCHES.items()}
        count = total(logs)
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, text in logs.items():
        print(f"logic: {name} {failures(name, text)} failures", file=sys.stderr)
    print(f"failures = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
