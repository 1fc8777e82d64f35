# ------------------------------------------------------------------------------
# characterise.py    Block figures of one corner for the model
# ------------------------------------------------------------------------------

import itertools
import re
from pathlib import Path

import numpy as np

from . import PERIOD, MeasurementError
from .deck import check_single_definitions, defined_cells, drop_cells, expand, run
from .waveform import read_table, sample

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

# ------------------------------------------------------------------------------
# Integrator schedule
# ------------------------------------------------------------------------------

INPUTS = (-0.9, -0.6, -0.3, 0.0, 0.3, 0.6, 0.9)
RELEASE_CYCLE = 10
FIRST_CYCLE = 10
GROUP_STEPS = 3
DC_GROUP_STEPS = 8
CLAMP_CYCLES = 6
CLAMP_MARGIN = 0.2
CLEAR_RESIDUE = 0.3
CLEAR_FROM = 0.46
CLEAR_TO = 1.25


def group(x, count, start=CLEAR_RESIDUE):
    """Steps at one held input, with the bit pattern that holds both states
    smallest from any start within the given distance of zero.

    The first step recovers from the clear and is not fitted, so both bits
    must come among the others. A clear leaves up to 0.3 FS on the outputs at
    the slow cold corner, where the reset devices are weak."""
    starts = [(0.0, 0.0)] + [(a * start, b * start) for a in (-1, 1) for b in (-1, 1)]
    best = None
    for pattern in itertools.product((1, -1), repeat=count + 1):
        if len(set(pattern[1:])) < 2:
            continue
        peak = 0.0
        for y1, y2 in starts:
            for v in pattern:
                y1, y2 = y1 + (x - v) / 4, y2 + y1 / 2 - v / 4
                peak = max(peak, abs(y1), abs(y2))
        if best is None or peak < best[0] - 1e-12:
            best = (peak, pattern)
    return [(x, v) for v in best[1]]


def schedule(inputs=INPUTS, count=GROUP_STEPS):
    """Groups of steps at each input, each group from cleared integrators.

    The input is held through a group, as the loop sees an in-band input. An
    input that alternates from cycle to cycle reads a 1.2% lower gain, since
    an input step in an integrating phase couples into that cycle's charge.
    None is a cleared cycle."""
    order = []
    for x in inputs:
        if order:
            order.append(None)
        order += group(x, count)
    return order


def dc_schedule(x, count=DC_GROUP_STEPS):
    """One group of steps at the one input of a DC run."""
    return group(x, count)


def clamp_schedule():
    """Largest steps upwards from a clear until both outputs rest on their
    clamps. The clamps are symmetric devices, so one side serves."""
    return [None] + [(0.9, -1)] * CLAMP_CYCLES


def stimulus(steps, period=PERIOD):
    """PWL sources of the reset, input and bit, one step a cycle from FIRST_CYCLE.

    x moves in the integrating phase before its cycle and v early in its own
    sampling phase, as the comparator output does. A step of None clears both
    integrators: RST_N falls just after its state is read and rises a quarter
    period into the next cycle. It keeps the input of the step before it, so
    the input moves to the next group's during the clear, and its bit follows
    the sign of its input, which keeps small the charge that the reset lets
    through."""
    release = RELEASE_CYCLE * period + period / 4
    reset_points = [(0.0, 0), (release, 0), (release + 1e-9, 1)]
    held = [step for step in steps if step is not None]
    if not held:
        raise MeasurementError("a schedule needs at least one step")
    xs, vs = [held[0][0]], [0]
    for index, step in enumerate(steps):
        if step is None:
            if index > 0 and steps[index - 1] is None:
                raise MeasurementError("a schedule clears once between groups")
            start = (FIRST_CYCLE + index + CLEAR_FROM) * period
            end = (FIRST_CYCLE + index + CLEAR_TO) * period
            reset_points += [(start, 1), (start + 1e-9, 0), (end, 0), (end + 1e-9, 1)]
            step = (xs[-1], 1 if xs[-1] >= 0 else -1)
        xs.append(step[0])
        vs.append(1 if step[1] > 0 else 0)
    x_points = [(0.0, xs[0])]
    v_points = [(0.0, vs[0])]
    for index in range(1, len(xs)):
        cycle = FIRST_CYCLE + index - 1
        if xs[index] != xs[index - 1]:
            when = (cycle - 1) * period + 0.75 * period
            x_points += [(when, xs[index - 1]), (when + 1e-9, xs[index])]
        if vs[index] != vs[index - 1]:
            when = cycle * period + period / 10
            v_points += [(when, vs[index - 1]), (when + 1e-9, vs[index])]

    def pwl(name, node, points):
        body = " ".join(f"{time:.6e} {value:g}" for time, value in points)
        return f"{name} {node} 0 PWL({body})"

    lines = [pwl("VRST", "RS01", reset_points), pwl("VXIN", "XIN", x_points), pwl("VBIT", "BIT01", v_points)]
    stop = (FIRST_CYCLE + len(steps) + 1) * period
    return "\n".join(lines), stop


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def states(table, name, first, count, period=PERIOD):
    """The integrator's output late in each sampling phase, where it holds."""
    return sample(table, name, (np.arange(first, first + count) + 0.45) * period)


def fitted_cycles(steps):
    """Indices of the steps that are fitted. The first step after the release
    or a clear is left out, because the op-amps are still recovering from the
    reset when its starting state is read."""
    return np.array([index for index, step in enumerate(steps)
                     if step is not None and index > 0 and steps[index - 1] is not None], dtype=int)


def fit_first(xs, vs, y1, steps):
    """Charge per cycle of the first integrator, by least squares.

    steps[n] = c0 + c1 x + c2 x^2 + c3 x^3, one set for each bit, plus
    (hold - 1) y1. Separate sets for the two bits keep a settling error that
    grows with the step size, which depends on x and v together."""
    xs, vs, y1, steps = (np.asarray(values, dtype=float) for values in (xs, vs, y1, steps))
    if not (len(xs) == len(vs) == len(y1) == len(steps)) or len(xs) < 10:
        raise MeasurementError("first-integrator fit needs at least ten matched cycles")
    if not np.all(np.isfinite(np.concatenate([xs, y1, steps]))):
        raise MeasurementError("first-integrator fit given a value that is not finite")
    for bit in (1, -1):
        if len(np.unique(xs[np.sign(vs) == bit])) < 5:
            raise MeasurementError("each bit needs five or more distinct inputs for a cubic")
    powers = np.vander(xs, 4, increasing=True)
    high = (vs > 0)[:, None]
    matrix = np.hstack([powers * high, powers * ~high, y1[:, None]])
    solution, *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    residual = steps - matrix @ solution
    return {"high": solution[0:4], "low": solution[4:8], "hold": 1.0 + solution[8],
            "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


def fit_steps(vs, y1, steps):
    """Step of the first integrator for each bit at one held input, and its hold.

    steps[n] = s_high [v = +1] + s_low [v = -1] + (hold - 1) y1."""
    vs, y1, steps = (np.asarray(values, dtype=float) for values in (vs, y1, steps))
    if not (len(vs) == len(y1) == len(steps)) or len(vs) < 5:
        raise MeasurementError("step fit needs at least five matched cycles")
    if not np.all(np.isfinite(np.concatenate([vs, y1, steps]))):
        raise MeasurementError("step fit given a value that is not finite")
    for bit in (1, -1):
        if np.count_nonzero(np.sign(vs) == bit) < 2:
            raise MeasurementError("step fit needs each bit at least twice")
    if np.ptp(y1) < 0.05:
        raise MeasurementError("step fit needs y1 to vary by 0.05 FS or more to find the hold")
    matrix = np.column_stack([vs > 0, vs < 0, y1]).astype(float)
    solution, *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    residual = steps - matrix @ solution
    return {"high": float(solution[0]), "low": float(solution[1]), "hold": 1.0 + solution[2],
            "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


def fit_second(y1, vs, y2, steps):
    """Gains of the second integrator: steps = a y1 - b v + (hold - 1) y2 + drift."""
    y1, vs, y2, steps = (np.asarray(values, dtype=float) for values in (y1, vs, y2, steps))
    if not (len(y1) == len(vs) == len(y2) == len(steps)) or len(y1) < 6:
        raise MeasurementError("second-integrator fit needs at least six matched cycles")
    matrix = np.column_stack([y1, -np.sign(vs), y2, np.ones_like(y1)])
    solution, *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    residual = steps - matrix @ solution
    return {"gain_y1": solution[0], "gain_ref": solution[1], "hold": 1.0 + solution[2], "drift": solution[3],
            "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


def inside_clamp(values, level, label, margin=CLAMP_MARGIN):
    """Raise if a fitted state comes within the margin of its clamp, where
    the integrator is no longer linear."""
    values = np.asarray(values, dtype=float)
    worst = int(np.argmax(np.abs(values)))
    if abs(values[worst]) > level - margin:
        raise MeasurementError(f"{label} reaches {values[worst]:+.3f} FS in fitted cycle {worst}, within "
                               f"{margin:g} FS of its {level:.3f} FS clamp, so the fit would hold clamped steps")


def slew_rate(table, name, windows, spacing=5e-9, guard=5e-9):
    """Largest rate of change in V/ns over spacing, inside each (start, end)
    window less a guard at its start, where switch kicks would pass for slew."""
    best = 0.0
    for start, end in windows:
        times = np.arange(start + guard, end, spacing)
        if len(times) < 3:
            raise MeasurementError(f"window {start:.4e} to {end:.4e} s is too short for a rate")
        values = sample(table, name, times)
        best = max(best, float(np.abs(np.diff(values)).max() / spacing))
    return best * 1e-9


def settling_constant(table, name, starts, spacing=15e-9, offsets=(30e-9, 60e-9, 90e-9)):
    """Median time constant in ns from three points on each step's tail.

    With y(t) = y_end - A exp(-t/tau), equal spacing gives
    (y3 - y2) / (y2 - y1) = exp(-spacing/tau). A step still slewing at the
    first offset (a ratio of 1 or more) is read again at the later ones: at
    ss_cold most large steps of y2 still slew 30 ns into the phase."""
    taus = []
    for start in starts:
        for offset in offsets:
            first, second, third = sample(table, name, start + offset + spacing * np.arange(3))
            if abs(second - first) < 2e-3:
                break
            ratio = (third - second) / (second - first)
            if 0.0 < ratio < 1.0:
                taus.append(-spacing / np.log(ratio) * 1e9)
                break
    if len(taus) < 3:
        raise MeasurementError(f"only {len(taus)} steps of {name} gave a settling constant")
    return float(np.median(taus))


def plateau(values, label):
    """The level of the last two cycles of a block, which must have stopped moving."""
    values = np.asarray(values, dtype=float)
    if abs(values[-1] - values[-2]) > 0.01:
        raise MeasurementError(f"{label} still moves {values[-1] - values[-2]:+.3f} FS a cycle at its clamp")
    return float(values[-1])


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def assemble(bench, header, netlist, fills):
    """Bench text with the corner's header, the netlist's cells and the filled markers."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no such netlist")
    cells = netlist.read_text(errors="replace")
    listed = defined_cells(cells)
    if not listed:
        raise MeasurementError(f"{netlist} defines no subcircuit")
    lines = drop_cells(expand(ROOT / "benches" / bench, ROOT), listed).splitlines()
    check_single_definitions(cells + "\n".join(lines))
    for marker, text in fills.items():
        hits = [index for index, line in enumerate(lines) if line.strip() == f"*@{marker}"]
        if len(hits) != 1:
            raise MeasurementError(f"benches/{bench} has {len(hits)} '*@{marker}' lines, not one")
        lines[hits[0]] = text
    title, body = lines[0], "\n".join(lines[1:])
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def integrators(header, netlist, folder, period=PERIOD, dc=None):
    """Charge fits, slew, settling and clamp levels from one transient.

    With dc set, the first integrator is stepped at that input alone and its
    step for each bit is fitted in place of the cubic."""
    fitted = schedule() if dc is None else dc_schedule(dc)
    sources, stop = stimulus(fitted + clamp_schedule(), period)
    text = assemble("integrators.sp", header, netlist,
                    {"STIMULUS": sources, "RUN": f"tran 10n {stop:.6e}"})
    run(text, folder, "integrators")
    return integrator_figures(read_table(Path(folder) / "integrators.txt"), fitted, period, dc is not None)


def integrator_figures(table, fitted, period=PERIOD, single_input=False):
    """Fits and waveform figures of a run of the fitted steps and the clamp steps."""
    count = len(fitted) + len(clamp_schedule()) + 1
    y1 = states(table, "y1", FIRST_CYCLE, count, period)
    y2 = states(table, "y2", FIRST_CYCLE, count, period)
    clip1, clip2 = plateau(y1, "y1"), plateau(y2, "y2")

    # fitted cycles, each with its state before and after
    used = fitted_cycles(fitted)
    xs = np.array([fitted[index][0] for index in used])
    vs = np.array([fitted[index][1] for index in used])
    reached = np.union1d(used, used + 1)
    inside_clamp(y1[reached], clip1, "y1")
    inside_clamp(y2[reached], clip2, "y2")
    step1, step2 = y1[used + 1] - y1[used], y2[used + 1] - y2[used]
    first = fit_steps(vs, y1[used], step1) if single_input else fit_first(xs, vs, y1[used], step1)
    second = fit_second(y1[used], vs, y2[used], step2)

    # integrating phases of the fitted cycles, where the outputs move
    phase2 = [((FIRST_CYCLE + index + 0.5) * period, (FIRST_CYCLE + index + 1.0) * period) for index in used]
    large = [start for (start, _), step in zip(phase2, step2) if abs(step) > 0.15]
    return {
        "first": first,
        "second": second,
        "slew1": slew_rate(table, "y1", phase2),
        "slew2": slew_rate(table, "y2", phase2),
        "tau2_ns": settling_constant(table, "y2", large),
        "clip1": clip1,
        "clip2": clip2,
        "y1_range": float(np.abs(y1[reached]).max()),
        "y2_range": float(np.abs(y2[reached]).max()),
    }


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

# y2 is held at a level for two decisions, then moves in the integrating phase
# to the level under test, which the next rising edge decides. 0.3 V is the
# usual size of y2 and 0.9 V its largest in normal operation (0.8 FS in).
HELD_USUAL = (-0.3, 0.3)
HELD_LARGEST = (-0.9, 0.9)
HOLD_DECISIONS = 2
MOVE_TIME = 60e-9
SEARCH_SPAN = 0.128
SEARCH_STEPS = 9
COMPARATOR_RELEASE = 6
READ_AT = 0.3


def trial_cycles(count, first=COMPARATOR_RELEASE + 2):
    """Cycle of each trial's decision under test; its held decisions come just before it."""
    return first + (HOLD_DECISIONS + 1) * np.arange(count) + HOLD_DECISIONS


def bisection(held, decisions, span=SEARCH_SPAN, steps=SEARCH_STEPS):
    """Levels under test and the bracket of the threshold after each held level.

    The trials take the held levels in turn, steps rounds of them, and each
    halves its own bracket, from -span to +span. A high decision puts the
    threshold below the level tested. Decisions left out give the levels so
    far."""
    held = list(held)
    low, high = [-span] * len(held), [span] * len(held)
    levels = []
    for index, decision in enumerate(decisions):
        if index >= len(held) * steps:
            raise MeasurementError(f"{len(decisions)} decisions for {len(held) * steps} trials")
        which = index % len(held)
        level = 0.5 * (low[which] + high[which])
        levels.append(level)
        if decision:
            high[which] = level
        else:
            low[which] = level
    return levels, low, high


def threshold_sources(held, period=PERIOD, steps=SEARCH_STEPS):
    """PWL sources of the reset, the held level and the two weights that move
    the input to its level under test, alternate trials taking alternate
    weights, with the read time of each trial and the stop time."""
    count = len(held) * steps
    tests = trial_cycles(count)
    release = COMPARATOR_RELEASE * period + period / 4
    levels = [held[index % len(held)] for index in range(count)]
    held_points = [(0.0, levels[0])]
    weights = ([(0.0, 0.0)], [(0.0, 0.0)])
    for index, cycle in enumerate(tests):
        # in before the last held decision's phase 2, out after the test's
        arrive = (cycle - 0.5) * period + 1e-9
        leave = (cycle + 0.5) * period + 1e-9
        weights[index % 2].extend([(arrive, 0.0), (arrive + MOVE_TIME, 1.0),
                                   (leave, 1.0), (leave + MOVE_TIME, 0.0)])
        if index + 1 < count:
            # the held level changes while the weight holds the level under test
            when = (cycle + 0.2) * period
            held_points += [(when, levels[index]), (when + 1e-9, levels[index + 1])]

    def pwl(name, node, points):
        body = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
        return f"{name} {node} 0 PWL({body})"

    lines = [f"VRST RS01 0 PWL(0 0 {release:.6e} 0 {release + 1e-9:.6e} 1)",
             pwl("VHELD", "HELD", held_points), pwl("VMOVEA", "MOVEA", weights[0]),
             pwl("VMOVEB", "MOVEB", weights[1]), "VTESTA TESTA 0 0", "VTESTB TESTB 0 0"]
    reads = (tests + READ_AT) * period
    return "\n".join(lines), reads, (tests[-1] + 1) * period


def threshold_search(held, reads, stop, vdd, span=SEARCH_SPAN, steps=SEARCH_STEPS):
    """Control lines that run the bisection in one transient: the run stops
    after each decision under test, reads BS, and sets the next trial's level
    on the weight that is idle."""
    count = len(held) * steps
    lines = [f"let half = {vdd / 2:.6g}"]
    for which in range(len(held)):
        lines += [f"let low{which} = {-span:.6g}", f"let high{which} = {span:.6g}", f"let at{which} = 0"]
    lines += [f"stop when time > {reads[0]:.6e}", f"tran 10n {stop:.6e}"]
    for index in range(count):
        which = index % len(held)
        lines += [f"let level_{index} = at{which}",
                  f"let decision_{index} = v(bs)[length(v(bs)) - 1] gt half",
                  f"print level_{index} decision_{index}",
                  f"if decision_{index}", f"  let high{which} = at{which}", "else", f"  let low{which} = at{which}",
                  "end", f"let at{which} = (low{which} + high{which}) / 2", "delete all"]
        if index + 1 < count:
            following = (index + 1) % len(held)
            lines += [f'set level = "$&at{following}"', f"alter vtest{'ab'[(index + 1) % 2]} dc = $level",
                      f"stop when time > {reads[index + 1]:.6e}"]
        lines.append("resume")
    return "\n".join(lines)


def threshold_figures(table, log, held, vdd, period=PERIOD, span=SEARCH_SPAN, steps=SEARCH_STEPS):
    """Threshold after each held level, from BS on the decision cycles, with
    the levels that the run printed checked against the bisection's."""
    held = list(held)
    count = len(held) * steps
    tests = trial_cycles(count)
    read = sample(table, "bs", (tests + READ_AT) * period)
    kept = sample(table, "bs", (tests - 1 + READ_AT) * period)
    for values in (read, kept):
        undecided = np.abs(values - vdd / 2) < 0.25 * vdd
        if np.any(undecided):
            raise MeasurementError(f"BS is {values[undecided][0]:.3f} V on a decision, neither 0 nor 1")
    decisions = read > vdd / 2
    for index, value in enumerate(kept > vdd / 2):
        if value != (held[index % len(held)] > 0):
            raise MeasurementError(f"trial {index} decided {int(value)} on its held level of "
                                   f"{held[index % len(held)]:+.3f} V")
    levels, low, high = bisection(held, decisions, span, steps)
    shown = printed(log, [f"level_{index}" for index in range(count)], positive=False)
    for index, level in enumerate(levels):
        if abs(shown[f"level_{index}"] - level) > 1e-6:
            raise MeasurementError(f"trial {index} tested {shown[f'level_{index}']:+.6f} V, not {level:+.6f} V")
    found = {}
    for which, level in enumerate(held):
        if low[which] <= -span or high[which] >= span:
            raise MeasurementError(f"the threshold after {level:+.3f} V lies outside +/-{span:g} V")
        found[level] = 0.5 * (low[which] + high[which])
    return found


def comparator(header, netlist, folder, vdd, period=PERIOD, held=HELD_USUAL):
    """Thresholds after each held level, the offset and hysteresis after the
    usual swing, and the pull toward the previous decision for each size."""
    sources, reads, stop = threshold_sources(held, period)
    text = assemble("comparator_threshold.sp", header, netlist,
                    {"STIMULUS": sources, "RUN": threshold_search(held, reads, stop, vdd)})
    log = run(text, folder, "comparator")
    found = threshold_figures(read_table(Path(folder) / "comparator.txt"), log, held, vdd, period)
    sizes = sorted({abs(level) for level in held})
    missing = [size for size in sizes if -size not in found or size not in found]
    if missing or HELD_USUAL[1] not in sizes:
        raise MeasurementError(f"held levels {held} do not come in pairs that include +/-{HELD_USUAL[1]:g} V")
    usual = HELD_USUAL[1]
    pulls = {size: 0.5 * (found[-size] - found[size]) for size in sizes}
    return {"thresholds_v": found, "offset_v": 0.5 * (found[-usual] + found[usual]),
            "hysteresis_v": found[-usual] - found[usual], "pull_v": pulls}


# ------------------------------------------------------------------------------
# Sampling noise
# ------------------------------------------------------------------------------

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eEinfa]+)\s*$", re.M)


def printed(text, names, positive=True):
    """Values that ngspice printed as 'name = value'; the last of each counts."""
    found = {}
    for name, value in PRINTED.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise MeasurementError(f"'{name} = {value}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"ngspice printed no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not np.isfinite(value) or (positive and value <= 0)]
    if bad:
        raise MeasurementError(f"{', '.join(bad)} not a {'positive' if positive else 'finite'} number")
    return values


CAPACITOR = re.compile(r"(?im)^\s*x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$")


def sampling_units(netlist_text, cell="integrator1", bottom=("bpp", "bpn")):
    """Units of Cs1 in the cell: MIM capacitors whose bottom plate is a
    bottom-plate node, with their one width and length."""
    match = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\b.*?^\s*\.ends", netlist_text)
    if not match:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    units = {side: [] for side in bottom}
    for top, plate, rest in CAPACITOR.findall(match[0]):
        if plate.lower() in units:
            sizes = dict(re.findall(r"(?i)\b([wl])\s*=\s*([0-9.eE+-]+)", rest))
            sizes = {key.lower(): float(value) for key, value in sizes.items()}
            if set(sizes) != {"w", "l"}:
                raise MeasurementError(f"capacitor on {plate} has no width or length")
            units[plate.lower()].append((sizes["w"], sizes["l"]))
    counts = {side: len(found) for side, found in units.items()}
    if min(counts.values()) == 0 or len(set(counts.values())) != 1:
        raise MeasurementError(f"sampling units per side are {counts}, not equal and non-zero")
    shapes = {shape for found in units.values() for shape in found}
    if len(shapes) != 1:
        raise MeasurementError(f"sampling units differ in size: {sorted(shapes)}")
    width, length = shapes.pop()
    return counts[bottom[0]], width, length


def sampled_noise(unit_f, units, temp_c, white_v, unity_hz):
    """Input-referred noise per sample in V rms, both sides, both phases.

    kT/C is sampled twice a cycle on each side, 4kT/Cs1 in all. The op-amp's
    white input noise is sampled over its closed-loop noise bandwidth, taken
    as pi/2 times the loop's unity-gain frequency. Both are estimates."""
    temperature = temp_c + 273.15
    thermal = 4 * BOLTZMANN * temperature / (units * unit_f)
    opamp = white_v ** 2 * np.pi / 2 * unity_hz
    return {"ktc_v": float(np.sqrt(thermal)), "opamp_v": float(np.sqrt(opamp)),
            "noise_v": float(np.sqrt(thermal + opamp))}


def noise(header, netlist, folder, temp_c):
    units, width, length = sampling_units(Path(netlist).read_text(errors="replace"))
    unit = f"XCU CU 0 sky130_fd_pr__cap_mim_m3_1 W={width:g} L={length:g}"
    text = assemble("opamp_noise.sp", header, netlist, {"UNIT": unit})
    log = run(text, folder, "opamp_noise")
    values = printed(log, ["gain_low", "unit_f", "unity_hz", "white_hz", "white_v"])
    if abs(values["white_hz"] / 1e6 - 1) > 1e-3:
        raise MeasurementError(f"white noise read at {values['white_hz']:.4g} Hz, not 1 MHz")
    result = sampled_noise(values["unit_f"], units, temp_c, values["white_v"], values["unity_hz"])
    result.update(units=units, unit_f=values["unit_f"], ota1_gain=values["gain_low"], ota1_unity_hz=values["unity_hz"])
    return result


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def corner(header, netlist, folder, vdd, temp_c, period=PERIOD, dc=None):
    """Model settings of one corner, and the figures that they came from.

    With dc set, only what a run at that input needs is characterised."""
    blocks = integrators(header, netlist, folder, period, dc)
    decision = comparator(header, netlist, folder, vdd, period)
    sampling = noise(header, netlist, folder, temp_c)
    first, second = blocks["first"], blocks["second"]

    # FS is 1 V differential, so volts and FS units are the same numbers
    if dc is None:
        settings = {f"high{k}": first["high"][k] for k in range(4)}
        settings.update({f"low{k}": first["low"][k] for k in range(4)})
        record = {
            "int1_gain": 0.5 * (first["high"][1] + first["low"][1]),
            "int1_reference": 0.5 * (first["low"][0] - first["high"][0]),
            "int1_offset_fs": 0.5 * (first["low"][0] + first["high"][0]),
            "int1_square": 0.5 * (first["high"][2] + first["low"][2]),
            "int1_cube": 0.5 * (first["high"][3] + first["low"][3]),
        }
    else:
        # Cs1 samples the input and the reference alike, so the input gain
        # that carries the sample noise is taken equal to the reference gain
        gain = 0.5 * (first["low"] - first["high"])
        settings = {"high0": first["high"] - gain * dc, "high1": gain, "high2": 0.0, "high3": 0.0,
                    "low0": first["low"] - gain * dc, "low1": gain, "low2": 0.0, "low3": 0.0}
        record = {
            "int1_step_high_fs": first["high"],
            "int1_step_low_fs": first["low"],
            "int1_reference": gain,
            "int1_offset_fs": 0.5 * (first["low"] + first["high"]) - gain * dc,
        }
    settings.update(
        hold1=first["hold"], clip1=blocks["clip1"],
        gain2_y1=second["gain_y1"], gain2_ref=second["gain_ref"], hold2=second["hold"], drift2=second["drift"],
        clip2=blocks["clip2"], tau2_ns=blocks["tau2_ns"], slew2=blocks["slew2"], phase_ns=period / 2 * 1e9 - 5.0,
        noise_fs=sampling["noise_v"], offset_fs=-decision["offset_v"], hysteresis=decision["hysteresis_v"],
        test_level=0.375, reset_bit=0, seed=1)
    record.update({
        "int1_hold": first["hold"],
        "int1_fit_residual_fs": first["residual_rms"],
        "int2_gain_y1": second["gain_y1"],
        "int2_gain_ref": second["gain_ref"],
        "int2_hold": second["hold"],
        "int2_fit_residual_fs": second["residual_rms"],
        "y1_fitted_peak_fs": blocks["y1_range"],
        "y2_fitted_peak_fs": blocks["y2_range"],
        "y1_clamp_fs": blocks["clip1"],
        "y2_clamp_fs": blocks["clip2"],
        "y1_slew_v_per_ns": blocks["slew1"],
        "y2_slew_v_per_ns": blocks["slew2"],
        "y2_tau_ns": blocks["tau2_ns"],
        "comparator_offset_mv": 1e3 * decision["offset_v"],
        "comparator_hysteresis_mv": 1e3 * decision["hysteresis_v"],
        "ktc_noise_uv_estimate": 1e6 * sampling["ktc_v"],
        "opamp_noise_uv_estimate": 1e6 * sampling["opamp_v"],
        "ota1_gain_db": 20 * np.log10(sampling["ota1_gain"]),
        "ota1_unity_mhz": 1e-6 * sampling["ota1_unity_hz"],
    })
    return settings, record
