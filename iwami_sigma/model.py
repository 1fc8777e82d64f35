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
    binary, folder = Path(binary), Path(folder).resolve()
    if not binary.is_file():
        raise MeasurementError(f"{binary}: no compiled model (build it with make model)")
    cycles = int(values.get("cycles", FIRST_COUNTED_CYCLE + COUNTED_CYCLES))
    path = folder / f"{name}.bits"
    path.unlink(missing_ok=True)
    done = subprocess.run([str(binary), *plusargs(values), f"+out={path}"], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"model run {name} exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    return read_bits(path, cycles)


def read_bits(path, cycles):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: the model wrote no bits")
    text = path.read_text().strip()
    if len(text) != cycles or set(text) - {"0", "1"}:
        raise MeasurementError(f"{path}: {len(text)} characters, not {cycles} bits of 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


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
