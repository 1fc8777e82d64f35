# ------------------------------------------------------------------------------
# test_spectrum.py    Sinc3 decimation and in-band SNDR
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from iwami_sigma import MeasurementError
from iwami_sigma.bitstream import ideal_loop
from iwami_sigma.spectrum import (BAND, CLOCK, RATE, RATIO, averaged_bitstream_sndr, averaged_sndr, bitstream_sndr,
                                  decimate, peak, sndr)

TONE = 4.9e3
LONG = 2 ** 16


def sine(amplitude, frequency=TONE, count=LONG, rate=RATE, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency / rate * np.arange(count) + phase)


def noise(sigma, count=LONG, seed=5):
    return sigma * np.random.default_rng(seed).standard_normal(count)


def textbook_snr(amplitude, sigma, rate=RATE):
    band_noise = sigma ** 2 * (BAND[1] - BAND[0]) / (rate / 2)
    return 10 * np.log10(amplitude ** 2 / 2 / band_noise)


# ------------------------------------------------------------------------------
# SNDR of synthetic records
# ------------------------------------------------------------------------------

def test_white_noise_gives_the_textbook_snr():
    values = sndr(sine(0.5) + noise(1e-3))
    assert values["sndr_db"] == pytest.approx(textbook_snr(0.5, 1e-3), abs=0.2)
    assert values["tone_hz"] == pytest.approx(TONE, abs=1.0)


def test_doubled_noise_costs_6_db():
    single = sndr(sine(0.5) + noise(1e-3))["sndr_db"]
    double = sndr(sine(0.5) + noise(2e-3))["sndr_db"]
    assert single - double == pytest.approx(6.02, abs=0.05)


def test_third_harmonic_at_minus_60_dbc():
    record = sine(0.5) + sine(0.5e-3, 3 * TONE, phase=1.1) + noise(1e-7)
    values = sndr(record)
    assert values["hd3_dbc"] == pytest.approx(-60.0, abs=0.2)
    assert values["sndr_db"] == pytest.approx(60.0, abs=0.2)


def test_amplitude_reads_in_dbfs():
    assert sndr(sine(1.0) + noise(1e-4))["amplitude_dbfs"] == pytest.approx(0.0, abs=0.02)
    assert sndr(sine(0.5) + noise(1e-4))["amplitude_dbfs"] == pytest.approx(-6.02, abs=0.02)


def test_given_tone_is_measured_rather_than_the_largest():
    record = sine(0.5, 2e3) + sine(0.1, 5e3) + noise(1e-4)
    values = sndr(record, tone_hz=5e3)
    assert values["amplitude_dbfs"] == pytest.approx(-20.0, abs=0.02)
    assert values["tone_hz"] == pytest.approx(5e3, abs=1.0)


def test_third_harmonic_above_the_band_is_none():
    assert sndr(sine(0.5, 8e3) + noise(1e-4))["hd3_dbc"] is None


# ------------------------------------------------------------------------------
# SNDR averaged over seeds
# ------------------------------------------------------------------------------

SEEDS = range(1, 9)


def seeded(amplitude, sigma, count=LONG):
    return np.array([sine(amplitude, count=count) + noise(sigma, count, seed) for seed in SEEDS])


def test_averaged_white_noise_gives_the_textbook_snr():
    records = seeded(0.5, 1e-3)
    values = averaged_sndr(records)
    assert values["sndr_db"] == pytest.approx(textbook_snr(0.5, 1e-3), abs=0.1)
    assert values["amplitude_dbfs"] == pytest.approx(-6.02, abs=0.02)
    own = [sndr(row)["sndr_db"] for row in records]
    assert values["records"] == 8
    assert values["sndr_seed_min_db"] == pytest.approx(min(own), abs=1e-9)
    assert values["sndr_seed_max_db"] == pytest.approx(max(own), abs=1e-9)
    assert values["sndr_seed_std_db"] == pytest.approx(np.std(own, ddof=1), abs=1e-9)
    assert values["sndr_seed_min_db"] < values["sndr_db"] < values["sndr_seed_max_db"]


def test_largest_single_seed_reads_high_and_the_average_does_not():
    # Records of 4096 samples spread by about 0.3 dB over seeds, as the
    # model's records do, so the best of eight draws lies well above the truth.
    records = seeded(0.5, 1e-3, count=4096)
    known = textbook_snr(0.5, 1e-3)
    best = max(sndr(row)["sndr_db"] for row in records)
    values = averaged_sndr(records)
    assert best - known > 0.3
    assert abs(values["sndr_db"] - known) < 0.1
    assert values["sndr_seed_max_db"] == pytest.approx(best, abs=1e-9)


def test_averaged_sndr_follows_a_factor_of_2():
    base = averaged_sndr(seeded(0.5, 1e-3))["sndr_db"]
    assert averaged_sndr(seeded(0.25, 1e-3))["sndr_db"] - base == pytest.approx(-6.02, abs=0.05)
    assert averaged_sndr(seeded(0.5, 2e-3))["sndr_db"] - base == pytest.approx(-6.02, abs=0.05)


def test_powers_are_averaged_rather_than_decibels():
    # Doubled noise in one record of eight raises the mean noise power by
    # 3/8, that is 1.38 dB, where a mean of the decibels would give 0.75 dB.
    records = seeded(0.5, 1e-3)
    base = averaged_sndr(records)["sndr_db"]
    records[3] = sine(0.5) + noise(2e-3, seed=4)
    assert base - averaged_sndr(records)["sndr_db"] == pytest.approx(10 * np.log10(11 / 8), abs=0.1)

    # half the records at half the amplitude: the mean signal power is 5/8 of the full one
    records = seeded(0.5, 1e-3)
    records[4:] = [sine(0.25) + noise(1e-3, seed=seed) for seed in (5, 6, 7, 8)]
    assert base - averaged_sndr(records)["sndr_db"] == pytest.approx(10 * np.log10(8 / 5), abs=0.1)


def test_averaged_bitstreams_of_the_ideal_loop():
    # eight dithered copies of the ideal loop at -6 dBFS against their mean
    cycles = 2 ** 16
    drive = 0.5 * np.sin(2 * np.pi * TONE / CLOCK * np.arange(cycles))
    streams = [ideal_loop(drive + noise(2e-3, cycles, seed), cycles)[0] for seed in SEEDS]
    values = averaged_bitstream_sndr(streams, TONE)
    own = [bitstream_sndr(bits, TONE)["sndr_db"] for bits in streams]
    assert values["sndr_seed_min_db"] == pytest.approx(min(own), abs=1e-9)
    assert values["sndr_seed_max_db"] == pytest.approx(max(own), abs=1e-9)
    assert values["sndr_db"] == pytest.approx(np.mean(own), abs=0.3)


def test_bad_averaged_records_fail():
    short = [sine(0.5, count=512) for _ in SEEDS]
    ragged = [sine(0.5, count=4096), sine(0.5, count=4095)]
    garbled = seeded(0.5, 1e-3, count=4096)
    garbled[2, 100] = np.nan
    for records in ([], [sine(0.5)], short, ragged, garbled, [["a"] * 4096] * 2, seeded(0.5, 1e-3)[np.newaxis]):
        with pytest.raises(MeasurementError):
            averaged_sndr(records)
    bits = np.ones((2, 2 ** 14), dtype=int)
    bits[:, ::2] = 0
    with pytest.raises(MeasurementError):
        averaged_bitstream_sndr([])
    with pytest.raises(MeasurementError):
        averaged_bitstream_sndr([bits[0], bits[1, :-16]])
    bits[1, 7] = 2
    with pytest.raises(MeasurementError):
        averaged_bitstream_sndr(bits)


# ------------------------------------------------------------------------------
# Decimation
# ------------------------------------------------------------------------------

def test_decimation_keeps_a_dc_level_exactly():
    levels = decimate(np.tile([1, 1, 1, 0], 4096))
    assert levels.size == (16384 - 46) // RATIO + 1
    assert np.max(np.abs(levels - 0.5)) < 1e-12


def test_decimation_nulls_a_tone_at_the_output_rate():
    tone = np.cos(2 * np.pi * np.arange(16384) / RATIO + 0.4)
    assert np.max(np.abs(decimate(tone, binary=False))) < 1e-12


# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------

def loop_bits(dbfs, cycles=2 ** 17):
    drive = 10 ** (dbfs / 20) * np.sin(2 * np.pi * TONE / CLOCK * np.arange(cycles))
    return ideal_loop(drive, cycles)[0]


def test_ideal_loop_near_full_scale():
    # The tone placement alone moves this figure by about 1.5 dB between 4.8
    # and 5.0 kHz, while a factor of 2 in noise power moves it by 3 dB.
    values = bitstream_sndr(loop_bits(-3.0))
    droop = 3 * 20 * np.log10(np.sinc(TONE * RATIO / CLOCK) / np.sinc(TONE / CLOCK))
    assert values["sndr_db"] == pytest.approx(69.1, abs=1.0)
    assert values["amplitude_dbfs"] == pytest.approx(-3.0 + droop, abs=0.01)
    assert values["hd3_dbc"] < -65


def test_ideal_loop_at_minus_20_dbfs():
    assert bitstream_sndr(loop_bits(-20.0))["sndr_db"] == pytest.approx(58.2, abs=1.0)


# ------------------------------------------------------------------------------
# Peak over amplitudes
# ------------------------------------------------------------------------------

def figures(sndr_db, hd3_dbc, low, high, std):
    return {"sndr_db": sndr_db, "hd3_dbc": hd3_dbc, "sndr_seed_min_db": low, "sndr_seed_max_db": high,
            "sndr_seed_std_db": std}


def test_peak_in_both_orders():
    results = [
        (-6.0, figures(70.0, -83.0, 69.5, 70.6, 0.31)),
        (-3.0, figures(69.0, -73.0, 68.1, 70.9, 0.52)),
        (-12.0, figures(66.0, None, 65.8, 66.3, 0.12)),
    ]
    for ordered in (results, results[::-1]):
        values = peak(ordered)
        assert values["sndr_peak_db"] == 70.0
        assert values["sndr_peak_amplitude_dbfs"] == -6.0
        assert (values["sndr_peak_seed_min_db"], values["sndr_peak_seed_max_db"]) == (69.5, 70.6)
        assert values["sndr_peak_seed_std_db"] == 0.31
        assert values["hd3_worst_dbc"] == -73.0
        assert values["hd3_worst_amplitude_dbfs"] == -3.0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_bad_bits_fail():
    with pytest.raises(MeasurementError):
        decimate([])
    with pytest.raises(MeasurementError):
        decimate([0, 1] * 30)
    with pytest.raises(MeasurementError):
        decimate([0, 1, 2] * 1000)
    with pytest.raises(MeasurementError):
        decimate(np.r_[np.zeros(1000), np.nan], binary=False)


def test_bad_records_fail():
    with pytest.raises(MeasurementError):
        sndr([])
    with pytest.raises(MeasurementError):
        sndr(sine(0.5, count=512))
    with pytest.raises(MeasurementError):
        sndr(np.r_[sine(0.5), np.nan])
    for outside in (10.0, 19.999e3, 25e3):
        with pytest.raises(MeasurementError):
            sndr(sine(0.5) + noise(1e-4), tone_hz=outside)
    with pytest.raises(MeasurementError):
        bitstream_sndr(np.ones(2 ** 14, dtype=int))
    with pytest.raises(MeasurementError):
        peak([])
    with pytest.raises(MeasurementError):
        peak([(-3.0, figures(np.nan, None, 68.0, 69.0, 0.3))])
    with pytest.raises(MeasurementError):
        peak([(-3.0, {"sndr_db": 69.0, "hd3_dbc": None})])
