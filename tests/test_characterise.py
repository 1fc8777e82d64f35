# ------------------------------------------------------------------------------
# test_characterise.py    Fits and readers of the corner characterisation
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from iwami_sigma import MeasurementError
from iwami_sigma import characterise as c


# ------------------------------------------------------------------------------
# Schedule and stimulus
# ------------------------------------------------------------------------------

def groups_of(order):
    """Runs of steps between cleared cycles."""
    runs, current = [], []
    for step in order:
        if step is None:
            if current:
                runs.append(current)
            current = []
        else:
            current.append(step)
    return runs + ([current] if current else [])


def test_schedule_holds_each_input_through_its_group():
    order = c.schedule()
    runs = groups_of(order)
    assert [run[0][0] for run in runs] == list(c.INPUTS)
    for run in runs:
        assert len(run) == c.GROUP_STEPS + 1
        assert len({x for x, _ in run}) == 1
        assert {v for _, v in run[1:]} == {1, -1}
        # inside the lowest clamp level characterised (y2 at ss_hot, 1.39 FS)
        # less the fit's margin, from any start that a clear leaves
        for start in (0.0, c.CLEAR_RESIDUE, -c.CLEAR_RESIDUE):
            y1 = y2 = start
            for x, v in run:
                y1, y2 = y1 + (x - v) / 4, y2 + y1 / 2 - v / 4
                assert max(abs(y1), abs(y2)) < 1.39 - c.CLAMP_MARGIN
    # one cleared cycle between groups
    assert "None, None" not in repr(order)
    assert order.count(None) == len(c.INPUTS) - 1


def test_fitted_cycles_leave_out_the_first_step_after_a_clear():
    steps = [(0.1, 1), (0.1, -1), None, (0.2, 1), (0.2, -1), (0.2, 1)]
    assert list(c.fitted_cycles(steps)) == [1, 4, 5]


def test_dc_schedule_holds_one_input_with_both_bits():
    order = c.dc_schedule(-0.5)
    assert None not in order
    assert {x for x, _ in order} == {-0.5}
    assert min(sum(1 for _, v in order[1:] if v == bit) for bit in (1, -1)) >= 2
    assert len(order) == c.DC_GROUP_STEPS + 1


def pwl_points(line):
    values = [float(word) for word in line[line.index("(") + 1:line.index(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, time):
    times, values = zip(*points)
    return float(np.interp(time, times, values))


def test_stimulus_places_input_before_bit_and_clears_after_the_read():
    period = c.PERIOD
    text, stop = c.stimulus([(0.5, 1), None, (-0.5, -1), (-0.5, 1)], period)
    reset, xin, bit = (pwl_points(line) for line in text.splitlines())
    first = c.FIRST_CYCLE
    # input of each cycle is steady through its sampling phase, and moves to
    # the next group's only in the cleared cycle's integrating phase
    assert level_at(xin, (first + 0.2) * period) == pytest.approx(0.5)
    assert level_at(xin, (first + 1.2) * period) == pytest.approx(0.5)
    assert level_at(xin, (first + 1.7) * period) == pytest.approx(0.5)
    assert level_at(xin, (first + 1.8) * period) == pytest.approx(-0.5)
    assert level_at(xin, (first + 3.2) * period) == pytest.approx(-0.5)
    # bit of each cycle is steady through its integrating phase, and the
    # cleared cycle's follows the sign of its input
    assert level_at(bit, (first + 0.7) * period) == pytest.approx(1)
    assert level_at(bit, (first + 1.7) * period) == pytest.approx(1)
    assert level_at(bit, (first + 2.7) * period) == pytest.approx(0)
    assert level_at(bit, (first + 3.7) * period) == pytest.approx(1)
    # released in the first cycle's sampling phase
    assert level_at(reset, (c.RELEASE_CYCLE + 0.1) * period) == pytest.approx(0)
    assert level_at(reset, (c.RELEASE_CYCLE + 0.3) * period) == pytest.approx(1)
    # cleared just after the state of the cleared cycle is read
    assert level_at(reset, (first + 1.45) * period) == pytest.approx(1)
    assert level_at(reset, (first + 1.5) * period) == pytest.approx(0)
    assert level_at(reset, (first + 2.2) * period) == pytest.approx(0)
    assert level_at(reset, (first + 2.3) * period) == pytest.approx(1)
    assert stop == pytest.approx((first + 5) * period)


def test_stimulus_refuses_no_step_or_a_double_clear():
    with pytest.raises(MeasurementError):
        c.stimulus([None])
    with pytest.raises(MeasurementError):
        c.stimulus([(0.5, 1), None, None, (0.5, -1)])


# ------------------------------------------------------------------------------
# First-integrator fit
# ------------------------------------------------------------------------------

def first_steps(xs, vs, y1, cube=0.0, square=0.0, gain=0.25, reference=0.25, leak=0.0):
    return gain * xs + square * xs ** 2 + cube * xs ** 3 - reference * vs + leak * y1


def first_data():
    order = [step for step in c.schedule() if step is not None]
    xs = np.array([x for x, _ in order])
    vs = np.array([v for _, v in order])
    y1 = np.linspace(-0.3, 0.3, len(xs))
    return xs, vs, y1


def test_fit_first_finds_known_cubic_and_leak():
    xs, vs, y1 = first_data()
    fit = c.fit_first(xs, vs, y1, first_steps(xs, vs, y1, cube=-0.004, square=0.001, leak=-0.002))
    assert fit["high"] == pytest.approx([-0.25, 0.25, 0.001, -0.004], abs=1e-9)
    assert fit["low"] == pytest.approx([0.25, 0.25, 0.001, -0.004], abs=1e-9)
    assert fit["hold"] == pytest.approx(0.998, abs=1e-9)


def test_fit_first_keeps_each_bit_apart():
    xs, vs, y1 = first_data()
    steps = first_steps(xs, vs, y1) + np.where(vs > 0, 0.003 * xs ** 3, -0.001 * xs ** 3)
    fit = c.fit_first(xs, vs, y1, steps)
    assert (fit["high"][3], fit["low"][3]) == pytest.approx((0.003, -0.001), abs=1e-9)


def test_fit_first_tells_reference_from_input_gain():
    xs, vs, y1 = first_data()
    fit = c.fit_first(xs, vs, y1, first_steps(xs, vs, y1, gain=0.125, reference=0.25))
    assert fit["high"][1] == pytest.approx(0.125)
    assert fit["high"][0] == pytest.approx(-0.25)
    fit = c.fit_first(xs, vs, y1, first_steps(xs, vs, y1, gain=0.25, reference=0.125))
    assert fit["high"][1] == pytest.approx(0.25)
    assert fit["high"][0] == pytest.approx(-0.125)


def test_fit_first_refuses_short_or_bad_data():
    xs, vs, y1 = first_data()
    steps = first_steps(xs, vs, y1)
    with pytest.raises(MeasurementError):
        c.fit_first(xs[:5], vs[:5], y1[:5], steps[:5])
    with pytest.raises(MeasurementError):
        c.fit_first(xs, np.ones_like(vs), y1, steps)
    with pytest.raises(MeasurementError):
        c.fit_first(np.round(xs), vs, y1, steps)
    bad = steps.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        c.fit_first(xs, vs, y1, bad)


def test_fit_second_finds_gains():
    rng = np.random.default_rng(1)
    y1 = rng.uniform(-0.5, 0.5, 20)
    vs = np.where(rng.uniform(size=20) > 0.5, 1, -1)
    y2 = rng.uniform(-0.5, 0.5, 20)
    steps = 0.5 * y1 - 0.25 * vs - 0.001 * y2 + 2e-4
    fit = c.fit_second(y1, vs, y2, steps)
    assert (fit["gain_y1"], fit["gain_ref"]) == pytest.approx((0.5, 0.25))
    assert fit["hold"] == pytest.approx(0.999)
    assert fit["drift"] == pytest.approx(2e-4)
    fit = c.fit_second(y1, vs, y2, 0.25 * y1 - 0.5 * vs)
    assert (fit["gain_y1"], fit["gain_ref"]) == pytest.approx((0.25, 0.5))


def test_fit_steps_finds_each_bit_and_the_hold():
    rng = np.random.default_rng(3)
    vs = np.where(rng.uniform(size=12) > 0.5, 1, -1)
    vs[:2] = (1, -1)
    y1 = rng.uniform(-0.6, 0.6, 12)
    steps = np.where(vs > 0, -0.1245, 0.3731) - 3e-4 * y1
    fit = c.fit_steps(vs, y1, steps)
    assert (fit["high"], fit["low"]) == pytest.approx((-0.1245, 0.3731), abs=1e-12)
    assert fit["hold"] == pytest.approx(0.9997, abs=1e-12)
    swapped = c.fit_steps(-vs, y1, steps)
    assert (swapped["high"], swapped["low"]) == pytest.approx((0.3731, -0.1245), abs=1e-12)


def test_fit_steps_refuses_one_bit_a_fixed_state_or_bad_data():
    vs = np.array([1, -1, -1, 1, 1, -1])
    y1 = np.linspace(-0.3, 0.3, 6)
    steps = np.where(vs > 0, -0.12, 0.37)
    with pytest.raises(MeasurementError):
        c.fit_steps(np.ones(6), y1, steps)
    with pytest.raises(MeasurementError):
        c.fit_steps(vs, np.full(6, 0.1), steps)
    with pytest.raises(MeasurementError):
        c.fit_steps(vs[:4], y1[:4], steps[:4])
    with pytest.raises(MeasurementError):
        c.fit_steps(vs, y1, np.where(vs > 0, np.nan, 0.37))


def test_inside_clamp_refuses_a_state_near_either_clamp():
    c.inside_clamp([0.2, -1.29, 1.29], 1.5, "y2")
    for values in ([0.2, 1.31], [-1.31, 0.0]):
        with pytest.raises(MeasurementError, match="within 0.2 FS"):
            c.inside_clamp(values, 1.5, "y2")


# ------------------------------------------------------------------------------
# Integrator record
# ------------------------------------------------------------------------------

def loop_record(fitted, offset1=0.0, offset2=0.0, leak1=-3e-4, clip1=1.6, clip2=1.5, tau=15e-9, period=c.PERIOD):
    """Outputs of ideal integrators with offsets and clamps through a
    schedule, settling with one time constant in each integrating phase."""
    steps = list(fitted) + c.clamp_schedule()
    held = [(0.0, 0.0)]
    for step in steps:
        y1, y2 = held[-1]
        if step is None:
            held.append((0.0, 0.0))
            continue
        x, v = step
        held.append((float(np.clip(y1 + 0.25 * (x - v) + leak1 * y1 + offset1, -clip1, clip1)),
                     float(np.clip(y2 + 0.5 * y1 - 0.25 * v + offset2, -clip2, clip2))))
    times = np.arange(0, (c.FIRST_CYCLE + len(steps) + 1) * period, 0.5e-9)
    cycle = np.floor(times / period).astype(int) - c.FIRST_CYCLE
    into = times / period - np.floor(times / period)
    columns = {"time": times}
    for column, name in enumerate(("y1", "y2")):
        values = np.zeros_like(times)
        for index in range(len(steps)):
            start, end = held[index][column], held[index + 1][column]
            here = cycle == index
            moving = np.clip((into[here] - 0.5) * period, 0, None)
            values[here] = start + (end - start) * (1 - np.exp(-moving / tau)) * (into[here] >= 0.5)
        values[cycle >= len(steps)] = held[-1][column]
        columns[name] = values
    return columns


def test_integrator_figures_read_a_known_loop():
    fitted = c.schedule()
    figures = c.integrator_figures(loop_record(fitted, offset1=0.004, offset2=-0.002), fitted)
    first, second = figures["first"], figures["second"]
    assert first["high"][:2] == pytest.approx([-0.25 + 0.004, 0.25], abs=1e-6)
    assert first["low"][:2] == pytest.approx([0.25 + 0.004, 0.25], abs=1e-6)
    assert first["hold"] == pytest.approx(1 - 3e-4, abs=1e-6)
    assert (second["gain_y1"], second["gain_ref"], second["drift"]) == pytest.approx((0.5, 0.25, -0.002), abs=1e-6)
    assert (figures["clip1"], figures["clip2"]) == pytest.approx((1.6, 1.5))
    assert figures["tau2_ns"] == pytest.approx(15, rel=0.02)


def test_integrator_figures_read_one_input():
    fitted = c.dc_schedule(0.5)
    figures = c.integrator_figures(loop_record(fitted, leak1=-3e-4), fitted, single_input=True)
    assert (figures["first"]["high"], figures["first"]["low"]) == pytest.approx((-0.125, 0.375), abs=1e-6)


def test_integrator_figures_refuse_states_near_a_clamp():
    # without the clears, an offset of 0.006 FS a cycle integrates once into
    # y1 and twice into y2, and the states run onto their clamps
    fitted = [step for step in c.schedule() if step is not None]
    with pytest.raises(MeasurementError, match="reaches .* within 0.2 FS"):
        c.integrator_figures(loop_record(fitted, offset1=0.006), fitted)
    fitted = c.schedule()
    c.integrator_figures(loop_record(fitted, offset1=0.006), fitted)


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def exponential_table(tau, start=1e-6, size=0.4, slope=None):
    times = np.arange(0, 3e-6, 0.5e-9)
    values = np.where(times < start, 0.0, size * (1 - np.exp(-(times - start) / tau)))
    return {"time": times, "y2": values}


def test_settling_constant_reads_tau():
    table = exponential_table(12e-9)
    assert c.settling_constant(table, "y2", [1e-6, 1e-6, 1e-6], offsets=(5e-9,), spacing=5e-9) == pytest.approx(12, rel=0.02)
    table = exponential_table(24e-9)
    assert c.settling_constant(table, "y2", [1e-6] * 3, offsets=(5e-9,), spacing=5e-9) == pytest.approx(24, rel=0.02)


def test_settling_constant_reads_a_slewing_step_later():
    # a linear ramp for 40 ns, then an exponential tail of 12 ns from where the ramp ends
    times = np.arange(0, 3e-6, 0.5e-9)
    since = times - 1e-6
    ramp = np.clip(since, 0.0, 40e-9) * 5e6
    tail = np.where(since > 40e-9, 0.1 * (1 - np.exp(-(since - 40e-9) / 12e-9)), 0.0)
    table = {"time": times, "y2": ramp + tail}
    starts = [1e-6] * 3
    assert c.settling_constant(table, "y2", starts, offsets=(5e-9, 45e-9), spacing=5e-9) == pytest.approx(12, rel=0.02)
    with pytest.raises(MeasurementError):
        c.settling_constant(table, "y2", starts, offsets=(5e-9,), spacing=5e-9)


def test_settling_constant_needs_steps():
    table = exponential_table(12e-9, size=1e-4)
    with pytest.raises(MeasurementError):
        c.settling_constant(table, "y2", [1e-6] * 3, offsets=(5e-9,), spacing=5e-9)


def test_slew_rate_of_a_ramp_skips_the_kick():
    times = np.arange(0, 200e-9, 0.5e-9)
    values = np.clip((times - 10e-9) * 0.02e9, 0, 1.0)
    values[:4] = [0, 0.5, -0.5, 0]
    table = {"time": times, "y": values}
    assert c.slew_rate(table, "y", [(0.0, 150e-9)]) == pytest.approx(0.02, rel=0.01)


def test_plateau_needs_a_resting_output():
    assert c.plateau([0.0, 1.2, 1.5, 1.51, 1.512], "y1") == pytest.approx(1.512)
    with pytest.raises(MeasurementError):
        c.plateau([0.0, 0.475, 0.95, 1.425], "y1")


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

HELD = c.HELD_USUAL + c.HELD_LARGEST


def model_decisions(held, thresholds, count=None):
    """Decisions of a comparator whose threshold after each held level is
    known, on the levels that the bisection asks for."""
    count = len(held) * c.SEARCH_STEPS if count is None else count
    decided = []
    for index in range(count):
        levels, _, _ = c.bisection(held, decided + [0])
        decided.append(levels[index] > thresholds[index % len(held)])
    return decided


@pytest.mark.parametrize("thresholds", [(0.0412, -0.0388, 0.0456, -0.0433), (-0.0061, -0.0143, 0.1003, -0.1196)])
def test_bisection_brackets_each_threshold(thresholds):
    _, low, high = c.bisection(HELD, model_decisions(HELD, thresholds))
    for which, threshold in enumerate(thresholds):
        assert low[which] < threshold <= high[which]
        assert high[which] - low[which] == pytest.approx(2 * c.SEARCH_SPAN / 2 ** c.SEARCH_STEPS)


def test_bisection_halves_from_the_middle_and_refuses_extra_decisions():
    levels, _, _ = c.bisection((-0.3, 0.3), [1, 0, 0, 1])
    assert levels == pytest.approx([0.0, 0.0, -0.064, 0.064])
    with pytest.raises(MeasurementError):
        c.bisection((-0.3, 0.3), [0] * (2 * c.SEARCH_STEPS + 1))


def weights_at(sources, node, times):
    """A PWL source of the text evaluated at the given times."""
    line = next(line for line in sources.splitlines() if line.split()[1] == node)
    values = [float(word) for word in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    return np.interp(times, values[0::2], values[1::2])


def test_threshold_sources_hold_then_move_in_the_integrating_phase():
    held = (-0.3, 0.3)
    sources, reads, stop = c.threshold_sources(held)
    tests = c.trial_cycles(len(held) * c.SEARCH_STEPS)
    decided = tests * c.PERIOD - 1e-9
    first, second = weights_at(sources, "MOVEA", decided), weights_at(sources, "MOVEB", decided)
    # each decision under test sees one weight in full, alternate trials the other
    assert np.allclose(first[0::2], 1) and np.allclose(first[1::2], 0)
    assert np.allclose(second[1::2], 1) and np.allclose(second[0::2], 0)
    for held_decision in (decided - c.PERIOD, decided - 2 * c.PERIOD):
        assert np.allclose(weights_at(sources, "MOVEA", held_decision) + weights_at(sources, "MOVEB", held_decision), 0)
        assert np.allclose(weights_at(sources, "HELD", held_decision), [held[i % 2] for i in range(len(tests))])
    # the move starts in the phase before the decision and lasts 60 ns
    start = (tests[0] - 0.5) * c.PERIOD + 1e-9
    assert weights_at(sources, "MOVEA", [start - 1e-9, start + 30e-9, start + 60e-9]) == pytest.approx([0, 0.5, 1])
    assert np.all(reads > tests * c.PERIOD + 40e-9) and np.all(reads < (tests + 0.5) * c.PERIOD)
    assert stop > reads[-1]


def test_threshold_search_reads_every_trial_and_sets_the_idle_weight():
    held = (-0.3, 0.3)
    sources, reads, stop = c.threshold_sources(held)
    text = c.threshold_search(held, reads, stop, 1.8)
    count = len(held) * c.SEARCH_STEPS
    assert text.count("stop when time >") == count
    assert text.count("print level_") == count
    assert text.count("alter vtestb") == count // 2 and text.count("alter vtesta") == count // 2 - 1
    assert "let half = 0.9" in text


def bs_table(held, thresholds, vdd=1.8, hold_wrong=None):
    """BS of a comparator with known thresholds, sampled at every read."""
    count = len(held) * c.SEARCH_STEPS
    decided = model_decisions(held, thresholds)
    tests = c.trial_cycles(count)
    time = np.arange(0, (tests[-1] + 1) * c.PERIOD, 5e-9)
    bs = np.zeros_like(time)
    for index, cycle in enumerate(tests):
        for offset, value in ((-2, held[index % len(held)] > 0), (-1, held[index % len(held)] > 0),
                              (0, decided[index])):
            if hold_wrong == index and offset == -1:
                value = not value
            inside = (time >= (cycle + offset) * c.PERIOD + 30e-9) & (time < (cycle + offset + 1) * c.PERIOD)
            bs[inside] = vdd * value
    levels, _, _ = c.bisection(held, decided)
    log = "\n".join(f"level_{index} = {level:.6e}" for index, level in enumerate(levels))
    return {"time": time, "bs": bs}, log


def test_threshold_figures_find_known_thresholds():
    thresholds = (0.0412, -0.0388, 0.0205, -0.0451)
    table, log = bs_table(HELD, thresholds)
    found = c.threshold_figures(table, log, HELD, 1.8)
    for level, threshold in zip(HELD, thresholds):
        assert found[level] == pytest.approx(threshold, abs=c.SEARCH_SPAN / 2 ** c.SEARCH_STEPS)


def test_threshold_figures_refuse_a_wrong_held_decision_a_wrong_level_or_a_far_threshold():
    thresholds = (0.01, -0.01)
    table, log = bs_table(c.HELD_USUAL, thresholds, hold_wrong=3)
    with pytest.raises(MeasurementError, match="held level"):
        c.threshold_figures(table, log, c.HELD_USUAL, 1.8)
    table, log = bs_table(c.HELD_USUAL, thresholds)
    with pytest.raises(MeasurementError, match="tested"):
        c.threshold_figures(table, log.replace("level_5 =", "level_5 = 1e-3 \nlevel_5_old ="), c.HELD_USUAL, 1.8)
    with pytest.raises(MeasurementError, match="printed no"):
        c.threshold_figures(table, log.replace("level_7 =", "levels ="), c.HELD_USUAL, 1.8)
    table, log = bs_table(c.HELD_USUAL, (0.2, -0.01))
    with pytest.raises(MeasurementError, match="outside"):
        c.threshold_figures(table, log, c.HELD_USUAL, 1.8)
    table, log = bs_table(c.HELD_USUAL, thresholds)
    table["bs"] = np.where(table["bs"] > 0, 0.9, 0.0)
    with pytest.raises(MeasurementError, match="neither"):
        c.threshold_figures(table, log, c.HELD_USUAL, 1.8)


# An ideal latched comparator whose threshold moves by PULL toward its
# previous decision about OFFSET, with an ideal clock and bias, to run the
# threshold bench in ngspice on a known answer
IDEAL_CELLS = """.subckt bias VDD VSS IBIAS VCMI IB1 IB2 IB3
RB IBIAS VSS 10k
RC VCMI VSS 1k
RI IB3 VSS 10k
.ends bias
.subckt clock_gen VDD VSS CLK P1 P1B P2 P2B P1E P1EB P2E P2EB
RE CLK P1E 10
.ends clock_gen
.subckt comparator VDD VSS INP INN CK RST_N OUT OUTB BS IB
BD D VSS V = v(INP) - v(INN) - {offset} + {pull}*(2*v(BS)/{vdd} - 1)
AIN [D] [DD] sense
ACK [CK] [DCK] half
AFF DD DCK NULL NULL DQ NULL flop
.model sense adc_bridge(in_low=0 in_high=0)
.model half adc_bridge(in_low={half} in_high={half})
.model flop d_dff
AOUT [DQ] [Q] out
.model out dac_bridge(out_low=0 out_high=1)
BQ BS VSS V = v(Q)*{vdd}
ROUT OUT VSS 1k
ROUTB OUTB VSS 1k
.ends comparator
"""


@pytest.mark.parametrize("offset, pull", [(0.0113, 0.0231), (-0.0171, 0.0042)])
def test_threshold_bench_finds_an_ideal_comparators_thresholds(tmp_path, offset, pull):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(IDEAL_CELLS.format(offset=offset, pull=pull, vdd=1.8, half=0.9))
    found = c.comparator(header, netlist, tmp_path, 1.8, held=HELD)
    step = c.SEARCH_SPAN / 2 ** c.SEARCH_STEPS
    for level in HELD:
        expected = offset + (pull if level < 0 else -pull)
        assert found["thresholds_v"][level] == pytest.approx(expected, abs=step)
    assert found["offset_v"] == pytest.approx(offset, abs=step)
    assert found["hysteresis_v"] == pytest.approx(2 * pull, abs=2 * step)
    assert found["pull_v"][0.9] == pytest.approx(pull, abs=step)


# ------------------------------------------------------------------------------
# Noise and netlist readers
# ------------------------------------------------------------------------------

def test_sampled_noise_known_values():
    # 4kT/C at 300 K with 0.5 pF is 182 uV rms
    found = c.sampled_noise(31.25e-15, 16, 300 - 273.15, 0.0, 1e7)
    assert found["ktc_v"] == pytest.approx(np.sqrt(4 * c.BOLTZMANN * 300 / 0.5e-12), rel=1e-6)
    assert found["ktc_v"] == pytest.approx(182e-6, rel=0.01)
    doubled = c.sampled_noise(31.25e-15, 8, 26.85, 0.0, 1e7)
    assert doubled["ktc_v"] == pytest.approx(found["ktc_v"] * np.sqrt(2))
    opamp = c.sampled_noise(31.25e-15, 16, 26.85, 20e-9, 16e6)
    assert opamp["opamp_v"] == pytest.approx(20e-9 * np.sqrt(np.pi / 2 * 16e6))


def test_printed_values_and_failures():
    log = "gain_low            =  1.976325e+03\nunity_hz = 1.68e+07\nnoise:\nunity_hz = 1.70e+07\n"
    assert c.printed(log, ["gain_low", "unity_hz"]) == {"gain_low": 1976.325, "unity_hz": 1.70e7}
    with pytest.raises(MeasurementError):
        c.printed(log, ["white_v"])
    with pytest.raises(MeasurementError):
        c.printed("white_v = nan\n", ["white_v"])


NETLIST = """.subckt integrator1 A B
XC1 TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XC2 TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XC3 TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XC4 TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XC5 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
.ends integrator1
"""


def test_sampling_units_counts_one_side():
    assert c.sampling_units(NETLIST) == (2, 3.8, 3.8)


def test_sampling_units_refuse_unequal_sides_or_missing_cell():
    with pytest.raises(MeasurementError):
        c.sampling_units(NETLIST.replace("XC4 TAN BPN", "XC4 TAN OTHER"))
    with pytest.raises(MeasurementError):
        c.sampling_units(NETLIST.replace("integrator1", "integrator9"))
    with pytest.raises(MeasurementError):
        c.sampling_units(NETLIST.replace("XC2 TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8", "XC2 TAP BPP sky130_fd_pr__cap_mim_m3_1 W=4"))
