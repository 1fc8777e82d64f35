# ------------------------------------------------------------------------------
# plots.py    Datasheet curves from a signoff run
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np
from scipy.signal.windows import blackmanharris

from . import PERIOD, MeasurementError, model
from .modulator_bench import RECORD_CYCLES, SEEDS, TONE_HZ
from .settling import held_steps, time_steps
from .spectrum import BAND, RATE, SPREAD, averaged_bitstream_sndr, decimate, power_spectrum
from .waveform import read_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "iwami_sigma"
LIMITS = ROOT / "signoff" / "iwami_sigma.limits.toml"
LAYOUT = ROOT / "build" / "layout"
PLOTS = ("sndr_sweep", "spectrum", "dc_error", "settling", "ron", "layout")

SWEEP_HEADER = ["amplitude_dbfs", "sndr_db", "hd3_dbc", *SPREAD]
DC_ROWS = ("dc_mean", "dc_mean_typical")
SPECTRUM_CORNER = "tt"
RON_LEVELS = 17
LAYOUT_CELL = "integrator1"
SOURCES = "sources.txt"

# steps that the settling bench times, right after RST_N rises and in operation
TIMED_CYCLES = (12, 13, 14, 15, 18, 19, 20, 21)
RESET_RELEASE = 12 * PERIOD + PERIOD / 4

# width, height (inches) and resolution of every curve
SIZE = (5.0, 3.5)
DPI = 100

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)
WHERE = re.compile(r"^(\S+) vin_fs=(\S+)$")
DECK_VDD = re.compile(r"^\.param vdd=(\S+)\s*$", re.MULTILINE)
RON_LINE = re.compile(r"^ron_ohm = (\S+)\s*$", re.MULTILINE)
RON_MISSED = re.compile(r"^level \d+ not measured", re.MULTILINE)
MAGIC_TROUBLE = re.compile(r"is unavailable|I/O error|incompletely written|Failure to read|MAGIC ERROR")

MAGIC_GDS = """crashbackups stop
drc off
locking disable
addpath {{{folder}}}
if {{[catch {{
    load {{{folder}/{cell}}}
    select top cell
    expand
    gds write {{{gds}}}
}} problem]}} {{ puts "MAGIC ERROR: $problem" }} else {{ puts "GDS WRITTEN" }}
quit -noprompt
"""


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no limits file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    corners = [corner.get("name") for corner in data.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise MeasurementError(f"{path}: no named corners")
    rows = {row.get("name"): row for row in data.get("spec", [])}
    return corners, rows


def limit(rows, name, key):
    try:
        return float(rows[name][key])
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"the limits hold no {key} for row {name}") from None


def spec_folder(runs):
    """The spec folder of a run, given the run's folder or the folder above it."""
    runs = Path(runs)
    for folder in (runs, runs / CONFIG):
        if (folder / "spec").is_dir():
            return folder / "spec"
    raise MeasurementError(f"{runs}: no signoff run of {CONFIG} (no spec folder in it or in {runs / CONFIG})")


def bench_run(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no {bench} run at {corner}")
    return folder


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_sweep(path):
    """Amplitude (dBFS), seed-averaged SNDR (dB), third harmonic (dBc, nan where out of band) and the
    least, greatest and standard deviation of the single seeds' SNDR (dB) at each amplitude of the sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such sweep")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [word.strip() for word in lines[0].split(",")] != SWEEP_HEADER:
        raise MeasurementError(f"{path}: header is not {','.join(SWEEP_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(SWEEP_HEADER):
            raise MeasurementError(f"{path}:{number}: {len(words)} columns, not {len(SWEEP_HEADER)}")
        try:
            row = [float(word) if word else math.nan for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{line}' is not numbers") from None
        if not all(math.isfinite(value) for value in row[:2] + row[3:]) or (words[2] and not math.isfinite(row[2])):
            raise MeasurementError(f"{path}:{number}: '{line}' holds a value that is not finite")
        # the ratio of mean powers lies between the single seeds' ratios, to the file's rounding
        if not row[3] - 0.001 <= row[1] <= row[4] + 0.001 or row[5] < 0:
            raise MeasurementError(f"{path}:{number}: '{line}' has its SNDR outside its seeds' spread")
        if row[0] > 0:
            raise MeasurementError(f"{path}:{number}: amplitude {row[0]:g} dBFS lies above full scale")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} amplitudes, at least 2 are needed")
    data = np.array(sorted(rows, key=lambda row: row[0]))
    if np.any(np.diff(data[:, 0]) == 0):
        raise MeasurementError(f"{path}: an amplitude is listed twice")
    return data


def peak_amplitude(sweep):
    """Amplitude (dBFS) of the highest SNDR in a sweep."""
    return float(sweep[int(np.argmax(sweep[:, 1])), 0])


def read_figures(path):
    """Every 'name = number' line of a log, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    figures = []
    for name, text in FIGURE_LINE.findall(path.read_text(errors="replace")):
        try:
            figures.append((name, float(text)))
        except ValueError:
            figures.append((name, None))
    return figures


def one_figure(figures, name, path):
    found = [value for key, value in figures if key == name]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} lines of {name}, not 1")
    if found[0] is None or not math.isfinite(found[0]):
        raise MeasurementError(f"{path}: {name} is not a number")
    return found[0]


def read_values(path):
    """Rows of a run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no values table")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: header lacks row, where and value")
        rows = list(reader)
    if any(None in row or None in row.values() for row in rows):
        raise MeasurementError(f"{path}: a line has another number of columns than the header")
    return rows


def number_or_none(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def input_run(bench_folder, corner, vin_fs):
    """Run folder of one corner and input, named as corner_vin_fs_X."""
    prefix = f"{corner}_vin_fs_"
    found = [folder for folder in Path(bench_folder).glob(f"{prefix}*")
             if folder.is_dir() and number_or_none(folder.name[len(prefix):]) == vin_fs]
    if len(found) != 1:
        raise MeasurementError(f"{bench_folder}: {len(found)} run folders for {corner} at vin_fs = {vin_fs:g}, not 1")
    return found[0]


def dc_errors(spec, corners, tolerance=2e-5):
    """Signed mean error (FS) against input (FS) at each corner, from the DC rows' runs."""
    spec = Path(spec)
    runs = {}
    for entry in read_values(spec / "values.csv"):
        if entry["row"] not in DC_ROWS:
            continue
        match = WHERE.match(entry["where"].strip())
        vin_fs = number_or_none(match[2]) if match else None
        if vin_fs is None:
            raise MeasurementError(f"{spec / 'values.csv'}: {entry['row']} at '{entry['where']}' "
                                   "is not a corner and input")
        value = number_or_none(entry["value"])
        if value is None:
            raise MeasurementError(f"{spec / 'values.csv'}: {entry['row']} at '{entry['where']}' is not measured")
        if match[1] in corners:
            runs[(match[1], vin_fs)] = value

    points = {corner: [] for corner in corners}
    for (corner, vin_fs), value in sorted(runs.items()):
        log = input_run(spec / "modulator", corner, vin_fs) / "command.log"
        figures = read_figures(log)
        signed = one_figure(figures, "mean_signed_error_fs", log)
        if abs(abs(signed) - value) > tolerance:
            raise MeasurementError(f"{log}: mean_signed_error_fs of {signed:g} does not match {value:g} in values.csv")
        points[corner].append((vin_fs, signed))
    missing = [corner for corner, found in points.items() if not found]
    if missing:
        raise MeasurementError(f"{spec / 'values.csv'}: no DC runs at {', '.join(missing)}")
    return {corner: np.array(found) for corner, found in points.items()}


def deck_vdd(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such deck")
    found = {number_or_none(word) for word in DECK_VDD.findall(path.read_text(errors="replace"))}
    value = found.pop() if len(found) == 1 else None
    if value is None or value <= 0:
        raise MeasurementError(f"{path}: no single supply value in its vdd parameters")
    return value


def read_ron(folder):
    """Input levels (V) and on-resistance (ohm) of the ron bench, 0 V to VDD in 17 levels."""
    folder = Path(folder)
    vdd = deck_vdd(folder / "run.sp")
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such log")
    text = log.read_text(errors="replace")
    if RON_MISSED.search(text):
        raise MeasurementError(f"{log}: a level was not measured")
    values = [number_or_none(word) for word in RON_LINE.findall(text)]
    if len(values) != RON_LEVELS:
        raise MeasurementError(f"{log}: {len(values)} lines of ron_ohm, not {RON_LEVELS}")
    if any(value is None or value <= 0 for value in values):
        raise MeasurementError(f"{log}: a ron_ohm value is not a positive number")
    return vdd * np.arange(RON_LEVELS) / (RON_LEVELS - 1), np.array(values)


def read_settling(folder):
    """y1 of the settling run, and each timed step's start, settled value, step and settling time."""
    folder = Path(folder)
    table, long_table = (read_table(folder / name) for name in ("settling.txt", "settling_long.txt"))
    for name, values in (("settling.txt", table), ("settling_long.txt", long_table)):
        if "y1" not in values:
            raise MeasurementError(f"{folder / name}: no vector y1")
    timings = time_steps(table, long_table, TIMED_CYCLES)
    changes = held_steps(long_table, TIMED_CYCLES)
    steps = []
    for cycle, (seconds, step, settled), change in zip(TIMED_CYCLES, timings, changes):
        start = (cycle + 0.5) * PERIOD
        initial = float(np.interp(start, table["time"], table["y1"]))
        steps.append({"cycle": cycle, "start": start, "final": initial + change, "step": step,
                      "seconds": seconds, "settled": settled})
    return table, steps


# ------------------------------------------------------------------------------
# Model spectrum
# ------------------------------------------------------------------------------

def coherent_scale(count):
    """Factor that makes a sine's peak bin read its amplitude, from the window's noise bandwidth in bins."""
    window = blackmanharris(count, sym=False)
    return 2 * count * np.sum(window ** 2) / np.sum(window) ** 2


def model_spectrum(folder, sweep, settings, tolerance_db=0.01):
    """Decimated spectrum (Hz, dBFS) of the model at the sweep's peak, the mean over its seeds, and its SNDR figures.

    The run repeats the sweep's own records at that amplitude, so its SNDR
    must match the sweep's, else the model has changed since the signoff run."""
    amplitude = peak_amplitude(sweep)
    expected = float(sweep[sweep[:, 0] == amplitude, 1][0])
    with tempfile.TemporaryDirectory() as scratch:
        run_settings = dict(settings, cycles=RECORD_CYCLES, release=2, frequency_hz=TONE_HZ)
        records = [(10 ** (amplitude / 20), seed) for seed in SEEDS]
        streams = model.run_records(scratch, "spectrum", run_settings, records)
    values = averaged_bitstream_sndr(streams, TONE_HZ)
    if abs(values["sndr_db"] - expected) > tolerance_db:
        raise MeasurementError(f"the model gives {values['sndr_db']:.2f} dB at {amplitude:g} dBFS against "
                               f"{expected:.2f} dB in the sweep, so it has changed since the run")
    samples = np.array([decimate(bits) for bits in streams])
    points = samples.shape[1]
    power = power_spectrum(samples).mean(axis=0) * coherent_scale(points)
    frequency = np.arange(power.size) * RATE / points
    return frequency, 10 * np.log10(np.maximum(power, 1e-30)), dict(values, peak_dbfs=amplitude, points=points)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def render_layout(cell=LAYOUT_CELL, folder=LAYOUT, pixels=900):
    """RGB image and box (um) of a drawn cell, through a GDS that never leaves a scratch folder."""
    folder = Path(folder).resolve()
    if not (folder / f"{cell}.mag").is_file():
        raise MeasurementError(f"{folder / cell}.mag: no layout (make layout writes it)")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    layers = Path(pdk) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    for path in (rcfile, layers):
        if not path.is_file():
            raise MeasurementError(f"{path}: not in the PDK")
    try:
        import klayout.lay
    except ImportError:
        raise MeasurementError("the klayout module is missing (the Python of $PYTHON_EXE has it)") from None
    import matplotlib.image

    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        gds, script, image = scratch / f"{cell}.gds", scratch / "gds.tcl", scratch / f"{cell}.png"
        script.write_text(MAGIC_GDS.format(folder=folder, cell=cell, gds=gds))
        try:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                  cwd=scratch, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasurementError(f"magic did not write {cell}: {error}") from None
        output = done.stdout + done.stderr
        trouble = MAGIC_TROUBLE.search(output)
        written = gds.is_file() and gds.stat().st_size > 0
        if done.returncode != 0 or trouble or "GDS WRITTEN" not in output or not written:
            reason = trouble[0] if trouble else f"exit {done.returncode}"
            raise MeasurementError(f"magic did not write {cell} to GDS ({reason})")

        view = klayout.lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        index = view.load_layout(str(gds), True)
        view.load_layer_props(str(layers))
        view.max_hier()
        layout = view.cellview(index).layout()
        tops = [top.name for top in layout.top_cells()]
        if tops != [cell]:
            raise MeasurementError(f"the GDS of {cell} has top cells {', '.join(tops) or 'none'}")
        box = layout.top_cell().dbbox()
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise MeasurementError(f"{cell} is empty")
        height = max(1, round(pixels * box.height() / box.width()))
        view.save_image_with_options(str(image), pixels, height, 0, 1, 0, box, False)
        if not image.is_file():
            raise MeasurementError(f"klayout wrote no image of {cell}")
        picture = matplotlib.image.imread(str(image))
    return picture, (box.left, box.right, box.bottom, box.top)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def axes(title, xlabel, ylabel, size=SIZE):
    try:
        import matplotlib
    except ImportError:
        raise MeasurementError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    plot, axis = pyplot.subplots(figsize=size, dpi=DPI)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel, fontsize=9)
    axis.set_ylabel(ylabel, fontsize=9)
    axis.tick_params(labelsize=8)
    axis.grid(True, linewidth=0.4, alpha=0.5)
    return plot, axis


def save(plot, path, source):
    """The figure as a PNG of 64 colours, which keeps the layout image to a few tens of kB."""
    import io

    import matplotlib.pyplot as pyplot
    from PIL import Image, PngImagePlugin

    plot.tight_layout()
    buffer = io.BytesIO()
    plot.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(plot)
    buffer.seek(0)
    text = PngImagePlugin.PngInfo()
    text.add_text("Description", f"Generated by make plots (iwami_sigma/plots.py) from {source}")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=text)


def draw_sndr_sweep(sweeps, minimum):
    plot, axis = axes("SNDR against input amplitude (model, eight seeds)", "Input amplitude (dBFS)",
                      "SNDR (dB)")
    for corner, sweep in sweeps.items():
        line, = axis.plot(sweep[:, 0], sweep[:, 1], marker="o", markersize=3, linewidth=1, label=corner)
        axis.fill_between(sweep[:, 0], sweep[:, 3], sweep[:, 4], color=line.get_color(), alpha=0.15, linewidth=0)
    axis.axhline(minimum, color="black", linestyle="--", linewidth=0.8, label=f"{minimum:g} dB limit")
    axis.legend(fontsize=8)
    return plot


def draw_spectrum(frequency, level, values):
    plot, axis = axes(f"Output spectrum at {values['peak_dbfs']:g} dBFS, tt (model)", "Frequency (Hz)",
                      "Level (dBFS)")
    shown = frequency > 0
    axis.semilogx(frequency[shown], level[shown], linewidth=0.6)
    axis.axvspan(BAND[0], BAND[1], color="tab:green", alpha=0.08)
    axis.axvline(BAND[1], color="tab:green", linewidth=0.8)
    axis.set_xlim(frequency[1], frequency[-1])
    axis.set_ylim(-160, 10)
    axis.text(0.02, 0.95, f"{TONE_HZ / 1e3:g} kHz tone, SNDR {values['sndr_db']:.1f} dB in 20 kHz\n"
              f"sinc3 by 16, {values['points']} points, Blackman-Harris window, mean of {values['records']} seeds",
              transform=axis.transAxes, fontsize=7, verticalalignment="top")
    return plot


def draw_dc_error(points, maximum):
    plot, axis = axes("DC mean error over 256 cycles (transistors)", "Input (FS)", "Mean error (FS)")
    # the errors fall on steps of 1/128 FS, so each corner is set slightly aside
    for index, (corner, values) in enumerate(points.items()):
        shift = 0.02 * (index - (len(points) - 1) / 2)
        axis.plot(values[:, 0] + shift, values[:, 1], marker="o", markersize=4, linestyle="none", label=corner)
    for sign in (1, -1):
        axis.axhline(sign * maximum, color="black", linestyle="--", linewidth=0.8)
    axis.set_ylim(-1.3 * maximum, 1.3 * maximum)
    axis.legend(fontsize=8, ncol=2)
    return plot


def draw_settling_steps(runs):
    plot, axis = axes("First integrator output on the largest steps (extracted)", "Time (us)", "y1 (V)")
    for corner, (table, _) in runs.items():
        shown = (table["time"] >= 11 * PERIOD) & (table["time"] <= 22 * PERIOD)
        axis.plot(table["time"][shown] * 1e6, table["y1"][shown], linewidth=0.8, label=corner)
    axis.axvline(RESET_RELEASE * 1e6, color="black", linestyle=":", linewidth=0.8)
    axis.text(RESET_RELEASE * 1e6, axis.get_ylim()[1], " RST_N", fontsize=7, verticalalignment="top")
    axis.legend(fontsize=8)
    return plot


def draw_settling_error(runs, maximum_ns):
    plot, axis = axes("Settling of the slowest step (extracted)", "Time into the integrating phase (ns)",
                      "Error (% of step)")
    for corner, (table, steps) in runs.items():
        slowest = max(steps, key=lambda step: step["seconds"])
        start = slowest["start"]
        shown = (table["time"] >= start) & (table["time"] <= start + PERIOD / 2)
        error = 100 * np.abs(table["y1"][shown] - slowest["final"]) / abs(slowest["step"])
        label = f"{corner}, cycle {slowest['cycle']}, {slowest['seconds'] * 1e9:.1f} ns"
        axis.semilogy((table["time"][shown] - start) * 1e9, np.maximum(error, 1e-4), linewidth=0.8, label=label)
    axis.axhline(0.1, color="black", linestyle="--", linewidth=0.8)
    axis.axvline(maximum_ns, color="black", linestyle="--", linewidth=0.8)
    axis.set_xlim(0, PERIOD / 2 * 1e9)
    axis.set_ylim(1e-3, 200)
    axis.legend(fontsize=7)
    return plot


def draw_ron(corner, levels, ron):
    plot, axis = axes(f"Sampling-switch on-resistance, {corner} (extracted)", "Input (V)", "On-resistance (ohm)")
    axis.plot(levels, ron, marker="o", markersize=3, linewidth=1)
    axis.set_ylim(0, 1.2 * ron.max())
    return plot


def draw_layout(picture, box):
    plot, axis = axes(f"{LAYOUT_CELL} layout", "x (um)", "y (um)", size=(4.2, 4.6))
    axis.grid(False)
    axis.imshow(picture, extent=box, interpolation="antialiased")
    return plot


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def gather(name, spec, corners, rows):
    """Output files with their drawing, for one plot, having read and checked every input first."""
    listed = ", ".join(corners)
    if name == "sndr_sweep":
        sweeps = {corner: read_sweep(bench_run(spec, "modulator", corner) / "sweep.csv") for corner in corners}
        minimum = limit(rows, "sndr_peak", "min")
        return [("sndr_sweep.png", f"{spec}/modulator/CORNER/sweep.csv at {listed}",
                 lambda: draw_sndr_sweep(sweeps, minimum))]

    if name == "spectrum":
        folder = bench_run(spec, "modulator", SPECTRUM_CORNER)
        sweep, settings = read_sweep(folder / "sweep.csv"), model.read_settings(folder / "model_settings.json")
        frequency, level, values = model_spectrum(folder, sweep, settings)
        return [("spectrum.png", f"{folder}/model_settings.json and sweep.csv",
                 lambda: draw_spectrum(frequency, level, values))]

    if name == "dc_error":
        points = dc_errors(spec, corners)
        maximum = limit(rows, "dc_mean", "max")
        return [("dc_error.png", f"{spec}/values.csv and {spec}/modulator/CORNER_vin_fs_X/command.log at {listed}",
                 lambda: draw_dc_error(points, maximum))]

    if name == "settling":
        runs = {corner: read_settling(bench_run(spec, "settling", corner)) for corner in corners}
        maximum = limit(rows, "settling", "max")
        return [("settling_steps.png", f"{spec}/settling/CORNER/settling.txt at {listed}",
                 lambda: draw_settling_steps(runs)),
                ("settling_error.png", f"{spec}/settling/CORNER/settling.txt and settling_long.txt at {listed}",
                 lambda: draw_settling_error(runs, maximum))]

    if name == "ron":
        ron_corners = [corner for corner in rows.get("switch_ron", {}).get("corners", []) if corner in corners]
        if len(ron_corners) != 1:
            raise MeasurementError(f"the switch_ron row names {len(ron_corners)} of the chosen corners, not 1")
        folder = bench_run(spec, "ron", ron_corners[0])
        levels, ron = read_ron(folder)
        return [("ron.png", f"{folder}/run.log", lambda: draw_ron(ron_corners[0], levels, ron))]

    if name == "layout":
        picture, box = render_layout()
        return [("layout_integrator1.png", f"build/layout/{LAYOUT_CELL}.mag",
                 lambda: draw_layout(picture, box))]

    raise MeasurementError(f"no plot named {name}")


def write_sources(path, sources):
    """Record the input of each curve, keeping the entries of curves not drawn this time."""
    path = Path(path)
    entries = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                filename, _, source = line.partition(" ")
                entries[filename] = source.strip()
    entries.update(sources)
    width = max(len(filename) for filename in entries)
    lines = ["# Generated by make plots (iwami_sigma/plots.py): the input of each curve"]
    lines += [f"{filename:<{width}}  {entries[filename]}" for filename in sorted(entries)]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from a signoff run of the modulator.")
    parser.add_argument("--runs", default="build/signoff", help="signoff's build folder or the run's own folder")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--corners", nargs="+", help="a subset of the configuration's corners")
    arguments = parser.parse_args(argv)

    failures, drawings = [], []
    try:
        corners, rows = read_limits()
        if arguments.corners:
            unknown = sorted(set(arguments.corners) - set(corners))
            if unknown:
                raise MeasurementError(f"no corner {', '.join(unknown)} in the configuration")
            corners = [corner for corner in corners if corner in arguments.corners]
        spec = spec_folder(arguments.runs) if set(arguments.only) - {"layout"} else None
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # every input is read before anything is drawn, so a failed input leaves
    # the committed curves as they were
    for name in arguments.only:
        try:
            drawings += gather(name, spec, corners, rows)
        except MeasurementError as error:
            failures.append(f"plots: {name}: {error}")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for filename, source, draw in drawings:
            save(draw(), out / filename, source)
            print(f"plots: {out / filename} from {source}")
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    write_sources(out / SOURCES, {filename: source for filename, source, _ in drawings})
    return 0


if __name__ == "__main__":
    sys.exit(main())
