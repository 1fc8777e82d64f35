# ------------------------------------------------------------------------------
# test_bitstream.py    Ones density and mean error of the bitstream
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from iwami_sigma import PERIOD, MeasurementError
from iwami_sigma.bitstream import bits, density, mean_fs, ideal_loop
from iwami_sigma.modulator_bench import figures


def square_table(pattern, vdd=1.8, cycles=None, delay=40e-9):
    """BS that takes each bit of the pattern 40 ns after its cycle starts."""
    cycles = cycles or len(pattern)
    time = [0.0]
    level = [0.0]
    for cycle in range(cycles):
        start = cycle * PERIOD + delay
        time += [start, start + 1e-9]
        level += [level[-1], vdd * pattern[cycle % len(pattern)]]
    time.append(cycles * PERIOD)
    level.append(level[-1])
    return {"time": np.array(time), "bs": np.array(level)}


def test_density_of_three_quarters_is_half_scale():
    table = square_table([1, 1, 1, 0], cycles=400)
    read = bits(table, 48, 256, 1.8)
    assert density(read) == pytest.approx(0.75)
    assert mean_fs(read) == pytest.approx(0.5)


def test_bits_are_read_in_their_own_cycle():
    pattern = [1, 0, 0, 1, 1, 1, 0, 1]
    read = bits(square_table(pattern, cycles=64), 8, 8, 1.8)
    assert list(read) == pattern


def test_undecided_level_fails():
    table = square_table([1, 0], cycles=64)
    table["bs"] = table["bs"] * 0 + 0.9
    with pytest.raises(MeasurementError):
        bits(table, 0, 16, 1.8)


def test_run_too_short_fails():
    with pytest.raises(MeasurementError):
        bits(square_table([1, 0], cycles=100), 48, 256, 1.8)


def test_bits_must_be_binary():
    with pytest.raises(MeasurementError):
        density([0, 1, 2])
    with pytest.raises(MeasurementError):
        density([])


def modulator_table(pattern, y1=(0.3, -0.1), y2=(0.2, 0.4)):
    table = square_table(pattern, cycles=310)
    table["xmod.y1p"] = np.full_like(table["time"], 0.9 + y1[0] / 2)
    table["xmod.y1n"] = np.full_like(table["time"], 0.9 - y1[0] / 2)
    table["xmod.y2p"] = np.full_like(table["time"], 0.9 + y2[0] / 2)
    table["xmod.y2n"] = np.full_like(table["time"], 0.9 - y2[0] / 2)
    return table


def test_mean_error_is_absolute_and_signed_keeps_its_sign():
    table = modulator_table([1, 1, 1, 0])
    assert figures(table, 0.5, 1.8)["mean_error_fs"] == pytest.approx(0.0)
    low = figures(table, 0.45, 1.8)
    high = figures(table, 0.55, 1.8)
    assert low["mean_error_fs"] == pytest.approx(0.05)
    assert high["mean_error_fs"] == pytest.approx(0.05)
    assert low["mean_signed_error_fs"] == pytest.approx(0.05)
    assert high["mean_signed_error_fs"] == pytest.approx(-0.05)
    assert figures(table, -0.5, 1.8)["mean_error_fs"] == pytest.approx(1.0)


def test_states_are_differential_in_fs():
    values = figures(modulator_table([1, 0]), 0.0, 1.8)
    assert values["y1_first_fs"] == pytest.approx(0.3)
    assert values["y2_first_fs"] == pytest.approx(0.2)
    assert values["ones_density"] == pytest.approx(0.5)


def test_ideal_loop_gives_the_test_counts():
    for level, ones in ((0.375, 88), (-0.375, 40)):
        bit, _, _ = ideal_loop(level, 16 + 128)
        assert bit[16:].sum() == ones


def test_ideal_loop_first_states_and_peaks():
    bit, y1, y2 = ideal_loop(0.0, 4)
    assert list(bit) == [1, 0, 0, 1]
    assert list(y1) == pytest.approx([0.0, -0.25, 0.0, 0.25])
    assert list(y2) == pytest.approx([0.0, -0.25, -0.125, 0.125])
    high = figures(modulator_table([1, 1, 1, 0]), 0.5, 1.8)
    low = figures(modulator_table([1, 0, 0, 0]), -0.5, 1.8)
    assert high["ideal_mean_error_fs"] == pytest.approx(0.0)
    assert high["ideal_y1_peak_fs"] == pytest.approx(0.625)
    assert low["ideal_y1_peak_fs"] == pytest.approx(0.5)
