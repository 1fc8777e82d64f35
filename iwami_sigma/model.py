# ------------------------------------------------------------------------------
# model.py    Runs of the real-number model
# ------------------------------------------------------------------------------

import json
import math
import subprocess
from pathlib import Path

import numpy as np

from . import COUNTED_CYCLES, FIRST_COUNTED_CYCLE, MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "model_bench"

# plusargs that model/modulator_model.sv and model/model_bench.sv read
NAMES = {"high0", "high1", "high2", "high3", "low0", "low1", "low2", "low3", "hold1", "clip1",
         "gain2_y1", "gain2_ref", "hold2", "drift2", "clip2", "tau2_ns", "slew2", "phase_ns",
         "noise_fs", "offset_fs", "hysteresis", "test_level", "reset_bit", "seed",
         "cycles", "release", "test", "dc", "amplitude", "frequency_hz"}


def plusargs(values):
    """Command-line settings of the model, refusing unknown names and values that are not finite."""
    arguments = []
    for name, value in values.items():
        if name not in NAMES:
            raise MeasurementError(f"the model has no setting '{name}'")
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            arguments.append(f"+{name}={int(value)}")
        else:
            value = float(value)
            if not math.isfinite(value):
                raise MeasurementError(f"model setting {name} is {value}")
            arguments.append(f"+{name}={value:.9g}")
    return arguments


def run(folder, name, values, binary=BINARY):
    """Bits of one model run, one a cycle, read halfway through each cycle."""
    cycles = int(values.get("cycles", FIRST_COUNTED_CYCLE + COUNTED_CYCLES))
    path = simulate(folder, name, plusargs(values), binary)
    return read_bits(path, cycles)


def run_records(folder, name, values, records, binary=BINARY):
    """Bits of several records in one model run, one row a record.

    Each record is an (amplitude in FS, seed) pair and starts from reset with
    the settings in values, whose own amplitude and seed it replaces."""
    records = list(records)
    if not records:
        raise MeasurementError(f"model run {name} has no records")
    lines = []
    for amplitude, seed in records:
        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 <= seed < 2 ** 31:
            raise MeasurementError(f"model run {name}: seed {seed!r} is not a whole number from 0 to 2^31 - 1")
        amplitude = float(amplitude)
        if not math.isfinite(amplitude):
            raise MeasurementError(f"model run {name}: amplitude {amplitude} is not a number")
        lines.append(f"{amplitude:.9g} {int(seed)}\n")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / f"{name}.records"
    listing.write_text("".join(lines))

    cycles = int(values.get("cycles", FIRST_COUNTED_CYCLE + COUNTED_CYCLES))
    common = {key: value for key, value in values.items() if key not in ("amplitude", "seed")}
    path = simulate(folder, name, [*plusargs(common), f"+records={listing}"], binary)
    return read_records(path, cycles, len(records))


def simulate(folder, name, arguments, binary):
    binary, folder = Path(binary), Path(folder).resolve()
    if not binary.is_file():
        raise MeasurementError(f"{binary}: no compiled model (build it with make model)")
    path = folder / f"{name}.bits"
    path.unlink(missing_ok=True)
    done = subprocess.run([str(binary), *arguments, f"+out={path}"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"model run {name} exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    return path


def read_bits(path, cycles):
    return read_records(path, cycles, 1)[0]


def read_records(path, cycles, count):
    """Rows of bits, one line of the file a record."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: the model wrote no bits")
    lines = path.read_bytes().split()
    if len(lines) != count:
        raise MeasurementError(f"{path}: {len(lines)} records, not {count}")
    for number, line in enumerate(lines, start=1):
        if len(line) != cycles:
            raise MeasurementError(f"{path}: record {number} holds {len(line)} characters, not {cycles} bits")
    bits = np.frombuffer(b"".join(lines), dtype=np.uint8).reshape(count, cycles) - ord("0")
    if np.any(bits > 1):
        raise MeasurementError(f"{path}: a record holds a character other than 0 and 1")
    return bits


def read_settings(path):
    """Plusargs of the model at one corner, as the modulator bench wrote them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no model settings")
    try:
        settings = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not isinstance(settings, dict) or not settings:
        raise MeasurementError(f"{path}: not a table of settings")
    for name, value in settings.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{path}: setting {name} is {value!r}, not a number")
    plusargs(settings)
    return settings
