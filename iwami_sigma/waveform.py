# ------------------------------------------------------------------------------
# waveform.py    Readers for ngspice wrdata tables and raw files
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from . import MeasurementError


def _vector_name(text):
    name = text.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match[1] if match else name


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two samples")
    names = [_vector_name(word) for word in lines[0].split()]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasurementError(f"{path}: header '{lines[0]}' is not time and named vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{line}' is not numbers") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def sample(table, name, times):
    """A vector linearly interpolated at the given times, all of which must lie in the run."""
    if name not in table:
        raise MeasurementError(f"no vector '{name}' (have {', '.join(sorted(table))})")
    time = table["time"]
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasurementError(f"a sample time of '{name}' lies outside the run ({time[0]:g} s to {time[-1]:g} s)")
    return np.interp(times, time, table[name])


def read_raw(path):
    """Names and a (points, vectors) array from an ngspice binary raw file of a real transient."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        head = b""
        while b"Binary:\n" not in head:
            more = handle.read(1 << 20)
            if not more:
                raise MeasurementError(f"{path}: no binary section")
            head += more
    marker = head.find(b"Binary:\n")
    header = head[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            names = [_vector_name(entry.split()[1]) for entry in header[index + 1:] if len(entry.split()) >= 2]
            break
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: header lacks the counts of variables and points") from None
    if "complex" in fields.get("flags", ""):
        raise MeasurementError(f"{path}: complex data, not a transient")
    if len(names) != count or names[0] != "time":
        raise MeasurementError(f"{path}: {len(names)} variable names for {count} variables")
    offset = marker + len(b"Binary:\n")
    if path.stat().st_size - offset < count * points * 8:
        raise MeasurementError(f"{path}: fewer values than {count} x {points}")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    return names, data
