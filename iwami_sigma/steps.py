# ------------------------------------------------------------------------------
# steps.py    Where a transient run's step control cut its steps
# ------------------------------------------------------------------------------

"""Find where ngspice rejected time points, from the accepted ones.

ngspice takes a point only when its next step estimate exceeds 0.9 of the
step just taken, and otherwise retries with the shorter estimate. An accepted
step below 0.9 of the one before it therefore follows a rejected point,
unless the step was shortened to land on a source corner or starts at one.
Several rejections at one time point leave a single short step, and a
rejection that still allows more than 0.9 of the previous step leaves none,
so the cuts are a lower bound on the rejected points. XSPICE bridges also
shorten steps to land on their events, and those steps count as cuts here.
"""

import argparse
import ast
import operator
import re
import sys
from pathlib import Path

import numpy as np

from . import PERIOD, MeasurementError
from .deck import rusage
from .waveform import read_table

ACCEPT_RATIO  = 0.9
ON_CORNER_S   = 1e-13
FINE_BIN_S    = 1e-9
FINE_SPAN_S   = 20e-9
COARSE_BIN_S  = 10e-9
BAR_WIDTH     = 50

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpf])?[a-z]*)"
                   r"|(?P<name>[a-z_][a-z0-9_]*)|(?P<operator>\*\*|[-+*/^()]))", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}
OTHER_SHAPES = ("sin", "exp", "sffm", "am", "trnoise", "trrandom")


class Unreadable(ValueError):
    """A source field that can't be turned into a time."""


# ------------------------------------------------------------------------------
# Numbers and brace expressions
# ------------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise Unreadable(f"'{text}' is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def _evaluate(node):
    if isinstance(node, ast.Expression):
        return _evaluate(node.body)
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
        value = _evaluate(node.operand)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left), _evaluate(node.right))
    raise Unreadable("holds more than arithmetic")


def expression(text, parameters, seen=()):
    """Value of a brace expression of numbers, parameters and + - * / ^."""
    pieces, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise Unreadable(f"'{text}' holds '{text[position:].strip()}'")
        position = match.end()
        if match["number"]:
            pieces.append(repr(spice_number(match["number"])))
        elif match["name"]:
            name = match["name"].lower()
            if name in seen:
                raise Unreadable(f"parameter {name} refers to itself")
            if name not in parameters:
                raise Unreadable(f"no parameter {name}")
            pieces.append(repr(expression(parameters[name], parameters, (*seen, name))))
        else:
            pieces.append("**" if match["operator"] == "^" else match["operator"])
    try:
        return float(_evaluate(ast.parse(" ".join(pieces), mode="eval")))
    except (SyntaxError, ZeroDivisionError, OverflowError):
        raise Unreadable(f"'{text}' is not an expression") from None


def field_value(text, parameters):
    if text[0] in "{'":
        return expression(text[1:-1], parameters)
    return spice_number(text)


def fields(text):
    """Words of a source's argument list, a brace or quoted expression being one word."""
    words, current, depth = [], "", 0
    for character in text:
        if current[:1] == "{":
            current += character
            depth += {"{": 1, "}": -1}.get(character, 0)
            if not depth:
                words.append(current)
                current = ""
        elif current[:1] == "'":
            current += character
            if character == "'":
                words.append(current)
                current = ""
        elif character in "{'":
            if current:
                words.append(current)
            current, depth = character, 1
        elif character.isspace() or character == ",":
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if current[:1] in ("{", "'"):
        raise Unreadable(f"unclosed '{current[0]}'")
    if current:
        words.append(current)
    return words


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def logical_lines(path, skipped, seen=(), title=True):
    """Lines of a deck and the files it includes, continuations joined, outside .control blocks."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such deck")
    lines, control = [], False
    raw = path.read_text(errors="replace").splitlines()
    for line in raw[1:] if title else raw:
        stripped = re.split(r"\s[$;](?:\s|$)", line.strip())[0]
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif control or not stripped or stripped.startswith("*"):
            continue
        elif stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((path, stripped))

    # included files are read in place, looked up from the working folder, then beside the deck
    expanded = []
    for source, line in lines:
        match = re.match(r"""\.inc(?:lude)?\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            expanded.append((source, line))
            continue
        found = [place for place in (Path(match[1]), source.parent / match[1]) if place.is_file()]
        if not found:
            skipped.append((f".include {match[1]}", "no such file"))
        elif found[0].resolve() not in seen:
            expanded.extend(logical_lines(found[0], skipped, (*seen, path.resolve()), title=False))
    return expanded


def parameters_of(lines):
    """Top-level .param definitions by lower-case name, the last one of each counting."""
    parameters, depth = {}, 0
    for _, line in lines:
        head = line.split()[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth = max(0, depth - 1)
        elif head == ".param" and not depth:
            for name, value in re.findall(r"([a-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", line[6:], re.I):
                parameters[name.lower()] = value[1:-1] if value[0] in "{'" else value
    return parameters


def balanced(text, start):
    """The text inside the parenthesis that opens at start, and the rest after it."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if not depth:
                return text[start + 1:index], text[index + 1:]
    raise Unreadable("unclosed '('")


def pulse_corners(words, parameters, stop):
    if len(words) < 7:
        raise Unreadable(f"gives {len(words)} of the 7 fields that place its corners")
    delay, rise, fall, width, period = (field_value(word, parameters) for word in words[2:7])
    if period <= 0 or min(delay, rise, fall, width) < 0:
        raise Unreadable("has a negative time or no period")
    count = int(np.ceil((stop - delay) / period)) + 1 if stop > delay else 1
    if len(words) > 7:
        count = min(count, int(field_value(words[7], parameters)))
    starts = delay + period * np.arange(max(count, 1))
    shape = np.array([0.0, rise, rise + width, rise + width + fall])
    return (starts[:, None] + shape[None, :]).ravel()


def pwl_corners(words, options, parameters, stop):
    if len(words) < 2 or len(words) % 2:
        raise Unreadable(f"has {len(words)} fields, not time and value pairs")
    times = np.array([field_value(word, parameters) for word in words[0::2]])
    if np.any(np.diff(times) < 0):
        raise Unreadable("has corners out of time order")
    settings = {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", options)}
    delay = field_value(settings["td"], parameters) if "td" in settings else 0.0
    if "r" not in settings:
        return times + delay
    repeat = field_value(settings["r"], parameters)
    span = times[-1] - repeat
    if span <= 0 or not np.any(np.abs(times - repeat) <= ON_CORNER_S):
        raise Unreadable(f"repeats from {repeat:g} s, which is not one of its corners")
    offsets = times[times > repeat + ON_CORNER_S] - repeat
    count = int(np.ceil((stop - delay - times[-1]) / span)) + 1 if stop - delay > times[-1] else 0
    repeats = times[-1] + span * np.arange(count)[:, None] + offsets[None, :]
    return np.concatenate([times, repeats.ravel()]) + delay


def source_corners(deck, period, stop):
    """Corners of the deck's PULSE and PWL sources up to stop, and the sources that could not be read.

    Each {period} is taken as the given clock period, so the corners of the
    clock follow it."""
    skipped = []
    lines = logical_lines(deck, skipped)
    parameters = parameters_of(lines)

    # deck's own period
    notes = []
    if "period" in parameters:
        try:
            own = expression(parameters["period"], parameters)
        except Unreadable:
            own = None
        if own is not None and abs(own - period) > 1e-6 * period:
            notes.append(f"the deck's own period is {own * 1e9:g} ns, and its corners are placed at "
                         f"the given {period * 1e9:g} ns")
    parameters["period"] = repr(period)

    # PULSE and PWL sources
    corners, read = [], []
    for _, line in lines:
        name, *words = line.split()
        if name[0].lower() not in "vi" or len(words) < 3:
            continue
        tail = " ".join(words[2:])
        match = re.search(r"\b(pulse|pwl)\b\s*(\()?", tail, re.I)
        if not match:
            other = [shape for shape in OTHER_SHAPES if re.search(rf"\b{shape}\b\s*\(", tail, re.I)]
            if other:
                skipped.append((f"{name} {other[0].upper()}", "only PULSE and PWL corners are read"))
            continue
        shape = match[1].upper()
        try:
            if not match[2]:
                raise Unreadable("written without parentheses")
            inside, rest = balanced(tail, match.end() - 1)
            words = fields(inside)
            found = pulse_corners(words, parameters, stop) if shape == "PULSE" else \
                pwl_corners(words, rest, parameters, stop)
        except Unreadable as error:
            skipped.append((f"{name} {shape}", str(error)))
            continue
        corners.append(found)
        read.append(f"{name} {shape}")
    times = np.concatenate(corners) if corners else np.zeros(0)
    return {"corners": np.unique(times[(times >= 0) & (times <= stop * (1 + 1e-12))]), "read": read,
            "skipped": skipped, "notes": notes}


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def near(times, marks, tolerance=ON_CORNER_S):
    if not len(marks):
        return np.zeros(len(times), dtype=bool)
    index = np.searchsorted(marks, times)
    lower = marks[np.clip(index - 1, 0, len(marks) - 1)]
    upper = marks[np.clip(index, 0, len(marks) - 1)]
    return (np.abs(times - lower) <= tolerance) | (np.abs(times - upper) <= tolerance)


def cut_steps(time, corners):
    """Indices of short steps, those after a rejected point and those at a corner.

    Step k runs from time[k] to time[k + 1]. ngspice shortens a step to land
    on a corner, and cuts the step after a corner to a tenth of the one
    before, so a short step that starts or ends on a corner is no cut."""
    time = np.asarray(time, dtype=float)
    step = np.diff(time)
    short = np.flatnonzero(step[1:] < ACCEPT_RATIO * step[:-1]) + 1
    marks = np.union1d(np.asarray(corners, dtype=float), time[[0, -1]])
    at_corner = near(time[short], marks) | near(time[short + 1], marks)
    return short[~at_corner], short[at_corner]


def phase_bins(period):
    """Bin edges over one period, 1 ns wide for 20 ns after each CLK edge and 10 ns elsewhere."""
    half = period / 2
    edges = []
    for edge in (0.0, half):
        fine = int(np.ceil(min(FINE_SPAN_S, half) / FINE_BIN_S - 1e-9))
        edges.extend(edge + FINE_BIN_S * np.arange(fine))
        if FINE_SPAN_S < half:
            coarse = int(np.ceil((half - FINE_SPAN_S) / COARSE_BIN_S - 1e-9))
            edges.extend(edge + FINE_SPAN_S + COARSE_BIN_S * np.arange(coarse))
    return np.array(edges + [period])


def analyse(time, corners, period=PERIOD, first=0.0):
    """Points, cuts and their phases in the clock cycle, counted from first."""
    time = np.asarray(time, dtype=float)
    if len(time) < 3:
        raise MeasurementError(f"{len(time)} time points, at least three are needed for two steps")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"time does not advance after {time[np.flatnonzero(np.diff(time) <= 0)[0]]:g} s")
    if period <= 0:
        raise MeasurementError(f"clock period {period:g} s is not positive")
    if not time[0] <= first < time[-2]:
        raise MeasurementError(f"counting from {first:g} s leaves too few of the points between "
                               f"{time[0]:g} s and {time[-1]:g} s")
    cuts, at_corners = cut_steps(time, corners)
    cuts, at_corners = cuts[time[cuts] >= first], at_corners[time[at_corners] >= first]
    counted = time[time >= first]
    bins = phase_bins(period)
    return {
        "period": period,
        "first": first,
        "stop": float(time[-1]),
        "cycles": (time[-1] - first) / period,
        "points": len(counted),
        "cut_times": time[cuts],
        "cuts": len(cuts),
        "at_corners": len(at_corners),
        "bins": bins,
        "cut_histogram": np.histogram(np.mod(time[cuts], period), bins)[0],
        "point_histogram": np.histogram(np.mod(counted, period), bins)[0],
    }


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def bin_label(low, period):
    edge, name = (0.0, "rise") if low < period / 2 - 1e-15 else (period / 2, "fall")
    return name, low - edge


def report(table, deck, found, result, log=None):
    cycles = result["cycles"]
    period = result["period"]
    lines = [f"table        {table}, up to {result['stop']:g} s",
             f"deck         {deck}",
             f"clock        {period * 1e9:g} ns, CLK rises at 0 and falls at {period * 0.5e9:g} ns",
             f"corners      {len(found['corners'])} of {', '.join(found['read']) or 'no source'}"]
    lines += [f"not read     {name}: {reason}" for name, reason in found["skipped"]] or ["not read     none"]
    lines += [f"note         {note}" for note in found["notes"]]

    lines += ["", f"from {result['first']:g} s, {cycles:.1f} cycles      count   a cycle",
              f"  accepted points          {result['points']:>7d}{result['points'] / cycles:>10.2f}",
              f"  inferred cuts            {result['cuts']:>7d}{result['cuts'] / cycles:>10.2f}",
              f"  short steps at corners   {result['at_corners']:>7d}{result['at_corners'] / cycles:>10.2f}"]

    if log is not None:
        whole = result["stop"] / period
        lines += ["", f"log, whole run of {whole:.1f} cycles   count   a cycle"]
        for label, name in (("time points", "points"), ("accepted points", "accepted"),
                            ("rejected points", "rejected"), ("Newton iterations", "iterations"),
                            ("CPU seconds", "cpu_s")):
            value = log[name]
            count = f"{value:>7.0f}" if name != "cpu_s" else f"{value:>7.1f}"
            lines.append(f"  {label:<24}{count}{value / whole:>10.2f}")

    lines += ["", "cuts by phase, each at the start of its step",
              f"  {'after':<6}{'from ns':>8}{'to ns':>7}{'cuts':>7}{'a cycle':>9}{'points':>8}"]
    bins, counts = result["bins"], result["cut_histogram"]
    largest = counts.max() if counts.size and counts.max() else 1
    for index in np.flatnonzero(counts):
        name, offset = bin_label(bins[index], period)
        width = bins[index + 1] - bins[index]
        lines.append(f"  {name:<6}{offset * 1e9:>8.1f}{(offset + width) * 1e9:>7.1f}{counts[index]:>7d}"
                     f"{counts[index] / cycles:>9.3f}{result['point_histogram'][index]:>8d}  "
                     f"{'#' * max(1, round(BAR_WIDTH * counts[index] / largest))}")
    if not result["cuts"]:
        lines.append("  no cuts")
    return "\n".join(lines)


def check_log(log, time):
    """The log must describe the run of the table, whose points are the accepted ones."""
    if time[0] == 0 and log["accepted"] != len(time):
        raise MeasurementError(f"the log reports {log['accepted']:.0f} accepted points and the table holds "
                               f"{len(time)}, so they are not of one run or the table leaves points out")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Where a transient run's step control cut its steps, from its "
                                                 "wrdata table and its deck's source corners.")
    parser.add_argument("table", help="wrdata table with time first (wr_singlescale, wr_vecnames)")
    parser.add_argument("deck", help="the deck of the run, for its PULSE and PWL corners")
    parser.add_argument("--log", help="the run's log with 'rusage all'")
    parser.add_argument("--from", dest="first", default="0", help="count from this time, in seconds (2u, 2e-6)")
    parser.add_argument("--period", default=repr(PERIOD), help="clock period in seconds")
    arguments = parser.parse_args(argv)

    # table, log and deck
    try:
        try:
            first, period = spice_number(arguments.first), spice_number(arguments.period)
        except Unreadable as error:
            raise MeasurementError(f"--from or --period: {error}") from None
        time = read_table(arguments.table)["time"]
        log = None
        if arguments.log:
            if not Path(arguments.log).is_file():
                raise MeasurementError(f"{arguments.log}: no such log")
            log = rusage(Path(arguments.log).read_text(errors="replace"))
            check_log(log, time)
        found = source_corners(arguments.deck, period, time[-1])
        result = analyse(time, found["corners"], period, first)
    except MeasurementError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    print(report(arguments.table, arguments.deck, found, result, log))
    return 0


if __name__ == "__main__":
    sys.exit(main())
