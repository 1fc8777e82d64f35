# ------------------------------------------------------------------------------
# test_settling.py    Settling time and start-up cycle count
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from iwami_sigma import MeasurementError
from iwami_sigma.settling import settle_time
from iwami_sigma.startup import settle_cycles


def exponential(tau, step=0.5, start=10e-9, end=200e-9):
    time = np.linspace(0, end, 20001)
    value = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_single_pole_settles_in_seven_time_constants():
    time, value = exponential(10e-9)
    seconds, step = settle_time(time, value, 10e-9, 200e-9)
    # 0.1% of the step measured against the value at the end of the window
    expected = -10e-9 * np.log(1e-3 - np.exp(-19))
    assert seconds == pytest.approx(expected, rel=0.01)
    assert step == pytest.approx(0.5, rel=1e-6)


def test_negative_step_and_double_tau():
    time, value = exponential(20e-9, step=-0.4, end=400e-9)
    seconds, step = settle_time(time, value, 10e-9, 400e-9)
    assert seconds == pytest.approx(138e-9, rel=0.01)
    assert step < 0


def test_ringing_counts_its_last_excursion():
    time = np.linspace(0, 200e-9, 20001)
    value = 0.5 * (1 - np.exp(-time / 30e-9) * np.cos(2 * np.pi * time / 40e-9))
    seconds, _ = settle_time(time, value, 0.0, 200e-9)
    assert 150e-9 < seconds < 200e-9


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
