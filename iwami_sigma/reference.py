# ------------------------------------------------------------------------------
# reference.py    Mean error at a higher reference source impedance
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import COUNTED_CYCLES, FIRST_COUNTED_CYCLE, PERIOD, MeasurementError
from .deck import run, run_inputs, use_spiceinit
from .modulator_bench import deck, figures
from .speed import cpu_seconds
from .waveform import read_table, sample

# Source resistance (ohm), decoupling to ground on each reference (F) and input (FS)
CASES = (
    (10.0,  None,    +0.5),
    (10.0,  None,    -0.5),
    (100.0, 100e-12, +0.5),
    (100.0, 100e-12, -0.5),
)

# Bench resistors and the reference nodes that they drive
RESISTORS = {"rrefp": "vrefp", "rrefn": "vrefn"}


COLUMNS = ("source_ohm", "decoupling_pf", "vin_fs", "mean_error_fs", "mean_signed_error_fs", "ones_density",
           "reference_mean_v", "ripple_mv", "cpu_s")


def case_name(source_ohm, decoupling_f, vin_fs):
    picofarad = 0.0 if decoupling_f is None else decoupling_f * 1e12
    return f"{source_ohm:g}ohm_{picofarad:g}pf_vin_fs_{vin_fs:g}"


# ------------------------------------------------------------------------------
# Deck edits
# ------------------------------------------------------------------------------

def decoupled(text, source_ohm, decoupling_f=None):
    """The deck with the given reference source resistance and, if asked, a capacitor from each reference to ground."""
    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        name = words[0].lower() if words else ""
        if name in ("crefp", "crefn"):
            raise MeasurementError(f"the deck already places {words[0]}")
        if name not in RESISTORS:
            continue
        if name in found:
            raise MeasurementError(f"{words[0]} is placed twice in the deck")
        following = lines[index + 1].lstrip() if index + 1 < len(lines) else ""
        if len(words) != 4 or words[2].lower() != RESISTORS[name] or following.startswith("+"):
            raise MeasurementError(f"'{line}' is not a plain resistor into {RESISTORS[name].upper()}")
        found[name] = index
    missing = [name.upper() for name in RESISTORS if name not in found]
    if missing:
        raise MeasurementError(f"the deck has no {' or '.join(missing)}")

    for name, index in found.items():
        words = lines[index].split()
        edited = [f"{words[0]} {words[1]} {words[2]} {source_ohm:g}"]
        if decoupling_f:
            edited.append(f"C{words[0][1:]} {words[2]} 0 {decoupling_f * 1e12:g}p")
        lines[index] = "\n".join(edited)
    return "\n".join(lines) + "\n"


def saved(text, nodes):
    """The deck with the node voltages added to its save and wrdata commands."""
    extra = " ".join(f"v({node})" for node in nodes)
    for command in ("save", "wrdata"):
        pattern = re.compile(rf"(?im)^([ \t]*{command}[ \t].*?)[ \t]*$")
        count = len(pattern.findall(text))
        if count != 1:
            raise MeasurementError(f"the deck has {count} '{command}' commands, not one")
        text = pattern.sub(lambda match: f"{match[1]} {extra}", text)
    return text




# ------------------------------------------------------------------------------
# Reference ripple
# ------------------------------------------------------------------------------

def ripple(table, first=FIRST_COUNTED_CYCLE, count=COUNTED_CYCLES, period=PERIOD):
    """Time mean of VREFP-VREFN over the counted cycles and its largest deviation from that mean."""
    start, stop = first * period, (first + count) * period
    if "time" not in table or len(table["time"]) < 2:
        raise MeasurementError("the table holds fewer than two samples")
    time = np.asarray(table["time"], dtype=float)

    # The transient stops where the counted cycles end, and the two times can
    # differ in the last digit, so the window then ends at the last sample.
    if 0 < stop - time[-1] < 1e-6 * period:
        stop = float(time[-1])
    ends = sample(table, "vrefp", [start, stop]) - sample(table, "vrefn", [start, stop])
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([ends[0]], (table["vrefp"] - table["vrefn"])[inside], [ends[1]]))
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a reference sample is not finite")

    # samples crowd around the clock edges, so the mean is taken over time
    mean = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))
    return {"reference_mean_v": mean, "ripple_mv": 1e3 * float(np.abs(values - mean).max())}


def case_figures(folder, vin_fs, vdd):
    """Mean error, density and reference ripple of one finished case."""
    table = read_table(Path(folder) / "modulator.txt")
    values = figures(table, vin_fs, vdd)
    values.update(ripple(table))
    values["cpu_s"] = cpu_seconds((Path(folder) / "reference.log").read_text(errors="replace"))
    return values


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_case(case, header, netlist, vdd, out):
    source_ohm, decoupling_f, vin_fs = case
    folder = out / case_name(*case)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("modulator.txt", "reference.log"):
        (folder / stale).unlink(missing_ok=True)

    text = deck(header, netlist, vin_fs, folder)
    text = saved(decoupled(text, source_ohm, decoupling_f), RESISTORS.values())
    run(text, folder, "reference")
    values = case_figures(folder, vin_fs, vdd)
    values.update(source_ohm=source_ohm, decoupling_pf=0.0 if decoupling_f is None else decoupling_f * 1e12,
                  vin_fs=vin_fs)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole-modulator mean error and reference ripple at two reference "
                                                 "source impedances.")
    parser.add_argument("--run", required=True, help="modulator sign-off run folder with header.spice and cells.spice")
    parser.add_argument("--out", default="build/reference")
    parser.add_argument("--jobs", type=int, default=2, help="cases run at once, one ngspice thread each")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    try:
        header, netlist, vdd = run_inputs(arguments.run)
    except MeasurementError as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1

    # ngspice settings
    use_spiceinit(out)
    (out / "reference.csv").unlink(missing_ok=True)

    with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        futures = [pool.submit(run_case, case, header, netlist, vdd, out) for case in CASES]
    results, failed = [], False
    for case, future in zip(CASES, futures):
        try:
            results.append((case_name(*case), future.result()))
        except MeasurementError as error:
            print(f"reference: {case_name(*case)}: {error}", file=sys.stderr)
            failed = True

    # figures of every finished case
    widths = [max(len(column), 9) + 2 for column in COLUMNS]
    print(f"{'case':<28}" + "".join(f"{column:>{width}}" for column, width in zip(COLUMNS, widths)))
    for name, values in results:
        print(f"{name:<28}" + "".join(f"{values[column]:>{width}.5f}" for column, width in zip(COLUMNS, widths)))
    if failed:
        return 1
    lines = [",".join(("case",) + COLUMNS)]
    lines += [",".join([name] + [f"{values[column]:.6g}" for column in COLUMNS]) for name, values in results]
    (out / "reference.csv").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
