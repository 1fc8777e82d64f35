# ------------------------------------------------------------------------------
# test_model.py    Real-number model against the ideal loop
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from iwami_sigma import MeasurementError, model
from iwami_sigma.bitstream import ideal_loop
from iwami_sigma.spectrum import bitstream_sndr


def test_ideal_settings_follow_the_difference_equations(tmp_path):
    # the model releases in cycle 16 and the ideal loop starts there
    for dc in (0.5, -0.3):
        stream = model.run(tmp_path, "ideal", {"cycles": 288, "dc": dc, "reset_bit": 1})
        expected, _, _ = ideal_loop(dc, 288 - 16)
        assert np.array_equal(stream[16:], expected)


def test_test_mode_counts_88_and_40(tmp_path):
    stream = model.run(tmp_path, "test", {"cycles": 304, "test": 1, "reset_bit": 1})
    assert (stream[32:160].sum(), stream[176:304].sum()) == (88, 40)


def test_cleared_comparator_starts_from_a_low_bit(tmp_path):
    stream = model.run(tmp_path, "low", {"cycles": 40, "dc": 0.5})
    assert stream[16] == 0 and stream[17] == 1


def test_input_gain_and_sign(tmp_path):
    high = model.run(tmp_path, "high", {"cycles": 2048, "dc": 0.5, "release": 2})
    assert 2 * high[100:].mean() - 1 == pytest.approx(0.5, abs=0.01)
    # half the first integrator's input gain halves the mean
    half = model.run(tmp_path, "half", {"cycles": 2048, "dc": 0.5, "release": 2, "high1": 0.125, "low1": 0.125})
    assert 2 * half[100:].mean() - 1 == pytest.approx(0.25, abs=0.01)
    low = model.run(tmp_path, "neg", {"cycles": 2048, "dc": -0.5, "release": 2})
    assert 2 * low[100:].mean() - 1 == pytest.approx(-0.5, abs=0.01)


def test_input_noise_lowers_sndr_by_its_in_band_share(tmp_path):
    settings = {"cycles": 2 ** 15, "release": 2, "amplitude": 0.5, "frequency_hz": 4.9e3}
    clean = bitstream_sndr(model.run(tmp_path, "clean", settings), 4.9e3)["sndr_db"]
    noisy = bitstream_sndr(model.run(tmp_path, "noisy", dict(settings, noise_fs=0.02)), 4.9e3)["sndr_db"]
    # 0.02 FS rms a sample is -43 dB, and 1/64 of it falls in band
    assert noisy == pytest.approx(10 * np.log10(0.5 ** 2 / 2 / (0.02 ** 2 / 64)), abs=2.5)
    assert clean > noisy + 10


def test_same_seed_same_bits_and_other_seed_other_bits(tmp_path):
    settings = {"cycles": 4096, "release": 2, "dc": 0.1, "noise_fs": 0.01}
    first = model.run(tmp_path, "a", dict(settings, seed=3))
    again = model.run(tmp_path, "b", dict(settings, seed=3))
    other = model.run(tmp_path, "c", dict(settings, seed=4))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# ------------------------------------------------------------------------------
# Records of one run
# ------------------------------------------------------------------------------

NOISY = {"cycles": 4096, "release": 2, "frequency_hz": 4.9e3, "noise_fs": 0.01}
RECORDS = [(0.5, 3), (0.25, 5), (0.5, 3), (0.25, 4)]


def test_each_record_matches_a_run_of_its_own(tmp_path):
    streams = model.run_records(tmp_path, "records", NOISY, RECORDS)
    assert streams.shape == (4, 4096)
    for row, (amplitude, seed) in zip(streams, RECORDS):
        alone = model.run(tmp_path, "alone", dict(NOISY, amplitude=amplitude, seed=seed))
        assert np.array_equal(row, alone)
    assert np.array_equal(streams[0], streams[2])
    assert not np.array_equal(streams[1], streams[3])


def test_icarus_gives_the_bits_of_verilator(tmp_path):
    image = model.BINARY.with_name("model_bench.vvp")
    streams = model.run_records(tmp_path, "verilator", NOISY, RECORDS[:2])
    assert np.array_equal(model.run_records(tmp_path, "icarus", NOISY, RECORDS[:2], binary=image), streams)
    settings = {"cycles": 304, "release": 16, "test": 1, "hold1": 0.9995, "noise_fs": 0.002, "seed": 9}
    assert np.array_equal(model.run(tmp_path, "icarus_test", settings, binary=image),
                          model.run(tmp_path, "verilator_test", settings))


def test_records_refuse_bad_amplitudes_or_seeds(tmp_path):
    for records in ([], [(0.5, -1)], [(0.5, 2 ** 31)], [(0.5, 1.5)], [(0.5, True)], [(float("nan"), 1)]):
        with pytest.raises(MeasurementError):
            model.run_records(tmp_path, "bad", NOISY, records)


def test_garbled_record_list_stops_the_model(tmp_path):
    listing = tmp_path / "garbled.records"
    listing.write_text("0.5 1\nhalf 2\n")
    with pytest.raises(MeasurementError):
        model.simulate(tmp_path, "garbled", ["+cycles=64", f"+records={listing}"], model.BINARY)


def test_read_records_refuses_a_wrong_count_or_length(tmp_path):
    path = tmp_path / "records.bits"
    path.write_text("0101\n1100\n")
    assert model.read_records(path, 4, 2).tolist() == [[0, 1, 0, 1], [1, 1, 0, 0]]
    for text, count in (("0101\n1100\n", 3), ("0101\n110\n", 2), ("0101\n11/0\n", 2), ("", 1)):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            model.read_records(path, 4, count)


def test_refuses_unknown_or_bad_settings(tmp_path):
    with pytest.raises(MeasurementError):
        model.plusargs({"gain": 1.0})
    with pytest.raises(MeasurementError):
        model.plusargs({"hold1": float("nan")})
    with pytest.raises(MeasurementError):
        model.run(tmp_path, "none", {"cycles": 10}, binary=tmp_path / "missing")


def test_read_bits_refuses_short_or_garbled(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0101\n")
    assert list(model.read_bits(path, 4)) == [0, 1, 0, 1]
    with pytest.raises(MeasurementError):
        model.read_bits(path, 5)
    path.write_text("01x1\n")
    with pytest.raises(MeasurementError):
        model.read_bits(path, 4)
    with pytest.raises(MeasurementError):
        model.read_bits(tmp_path / "absent.txt", 4)


def test_linearity_reads_settings_and_refuses_garbled(tmp_path):
    from iwami_sigma.linearity import settings_of
    path = tmp_path / "model_settings.json"
    path.write_text('{"hold1": 0.999, "seed": 1}\n')
    assert settings_of(path) == {"hold1": 0.999, "seed": 1}
    assert settings_of(None) == {}
    path.write_text('{"hold1": 0.9')
    with pytest.raises(MeasurementError):
        settings_of(path)
    path.write_text("[]")
    with pytest.raises(MeasurementError):
        settings_of(path)
    with pytest.raises(MeasurementError):
        settings_of(tmp_path / "absent.json")


def test_relative_run_folder(tmp_path, monkeypatch):
    (tmp_path / "runs").mkdir()
    monkeypatch.chdir(tmp_path)
    assert len(model.run("runs", "relative", {"cycles": 64, "dc": 0.25})) == 64
