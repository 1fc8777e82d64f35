# ------------------------------------------------------------------------------
# test_settling.py    Settling time and start-up cycle count
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from iwami_sigma import PERIOD, MeasurementError
from iwami_sigma import settling
from iwami_sigma.settling import settle_time, time_steps
from iwami_sigma.startup import settle_cycles


def exponential(tau, step=0.5, start=10e-9, end=200e-9):
    time = np.linspace(0, end, 20001)
    value = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_single_pole_settles_in_seven_time_constants():
    time, value = exponential(10e-9)
    seconds, step, settled = settle_time(time, value, 10e-9, 200e-9)
    assert settled
    # 0.1% of the step measured against the value at the end of the window
    expected = -10e-9 * np.log(1e-3 - np.exp(-19))
    assert seconds == pytest.approx(expected, rel=0.01)
    assert step == pytest.approx(0.5, rel=1e-6)


def test_negative_step_and_double_tau():
    time, value = exponential(20e-9, step=-0.4, end=400e-9)
    seconds, step, _ = settle_time(time, value, 10e-9, 400e-9)
    assert seconds == pytest.approx(138e-9, rel=0.01)
    assert step < 0


def test_ringing_counts_its_last_excursion():
    time = np.linspace(0, 200e-9, 20001)
    value = 0.5 * (1 - np.exp(-time / 30e-9) * np.cos(2 * np.pi * time / 40e-9))
    seconds, _, _ = settle_time(time, value, 0.0, 200e-9)
    assert 150e-9 < seconds < 200e-9


def test_step_still_moving_at_phase_end_reads_whole_window():
    time, value = exponential(60e-9, start=10e-9, end=200e-9)
    seconds, _, settled = settle_time(time, value, 10e-9, 195e-9)
    assert settled and seconds < 185e-9
    seconds, step, settled = settle_time(time, value, 10e-9, 195e-9, final=0.5)
    assert not settled
    assert seconds == pytest.approx(185e-9)
    assert step == pytest.approx(0.5)


def integrator_output(taus, steps, long_phase=None, cycles=24, points=200):
    """y1 of a run whose cycle k integrates steps[k] with time constant taus[k]."""
    half = PERIOD / 2
    second = half if long_phase is None else half * long_phase
    time, value, level = [], [], 0.0
    for cycle in range(cycles):
        begin = cycle * (half + second)
        hold = np.linspace(begin, begin + half, points, endpoint=False)
        ramp = np.linspace(begin + half, begin + half + second, points, endpoint=False)
        step, tau = steps.get(cycle, 0.0), taus.get(cycle, 1e-9)
        rise = level + step * (1 - np.exp(-(ramp - begin - half) / tau))
        time += [*hold, *ramp]
        value += [level] * points + list(rise)
        level = rise[-1] + step * (np.exp(-second / tau) - np.exp(-(second + 1e-12) / tau))
    return {"time": np.array(time), "y1": np.array(value)}


def test_held_run_gives_the_settled_value_in_either_order():
    steps = {12: 0.5, 13: -0.5, 18: 0.5, 19: -0.5}
    for slow, fast in ((12, 18), (18, 12)):
        taus = {slow: 20e-9, fast: 10e-9, 13: 10e-9, 19: 10e-9}
        table = integrator_output(taus, steps)
        held = integrator_output(taus, steps, long_phase=2)
        results = dict(zip([12, 13, 18, 19], time_steps(table, held, [12, 13, 18, 19])))
        assert results[slow][0] == pytest.approx(-20e-9 * np.log(1e-3), rel=0.02)
        assert results[fast][0] == pytest.approx(-10e-9 * np.log(1e-3), rel=0.02)
        assert results[13][1] < 0 < results[12][1]


def test_held_run_of_another_length_fails():
    steps = {12: 0.5, 18: 0.5}
    taus = dict.fromkeys(steps, 10e-9)
    table = integrator_output(taus, steps)
    with pytest.raises(MeasurementError):
        time_steps(table, integrator_output(taus, steps, long_phase=3), [12, 18])
    with pytest.raises(MeasurementError):
        time_steps(table, integrator_output(taus, steps, long_phase=1), [12, 18])
    assert len(time_steps(table, integrator_output(taus, steps, long_phase=2), [12, 18])) == 2


def test_main_takes_worst_over_both_groups_and_needs_the_held_run(tmp_path, table_writer, capsys):
    steps = {12: 0.5, 13: -0.5, 14: 0.5, 15: -0.5, 18: 0.5, 19: -0.5, 20: 0.5, 21: -0.5}
    taus = dict.fromkeys(steps, 10e-9)
    taus[20] = 20e-9
    table_writer(tmp_path / "settling.txt", integrator_output(taus, steps))
    assert settling.main(["--dir", str(tmp_path)]) == 1
    table_writer(tmp_path / "settling_long.txt", integrator_output(taus, steps, long_phase=2))
    assert settling.main(["--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    after_reset = float(printed.split("settle_after_reset_ns = ")[1].split()[0])
    worst = float(printed.split("settle_ns = ")[1].split()[0])
    assert after_reset == pytest.approx(69.1, rel=0.02)
    assert worst == pytest.approx(138.2, rel=0.02)


def test_no_step_or_bad_window_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        settle_time(time, np.zeros_like(time), 0, 100e-9)
    with pytest.raises(MeasurementError):
        settle_time(time, time, 50e-9, 150e-9)


def test_startup_cycles_after_ramp():
    errors = [0.5] * 10 + [0.06, 0.04, 0.07, 0.01] + [0.0] * 20
    assert settle_cycles(errors, 6) == 7
    assert settle_cycles([0.2] * 6 + [0.0] * 10, 6) == 0
    assert settle_cycles([-0.1] * 8 + [0.0] * 10, 6) == 2


def test_startup_never_settled_fails():
    with pytest.raises(MeasurementError):
        settle_cycles([0.0] * 10 + [0.2], 6)
    with pytest.raises(MeasurementError):
        settle_cycles([0.0] * 4, 6)
