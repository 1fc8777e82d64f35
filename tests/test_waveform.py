# ------------------------------------------------------------------------------
# test_waveform.py    Readers of wrdata tables and raw files
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from iwami_sigma import MeasurementError
from iwami_sigma.waveform import read_raw, read_table, sample


def test_table_round_trip(tmp_path, table_writer):
    path = table_writer(tmp_path / "a.txt", {"time": np.array([0, 1, 2.0]), "v(out)": np.array([0, 2, 4.0])})
    table = read_table(path)
    assert sample(table, "out", [0.5, 1.5]) == pytest.approx([1.0, 3.0])


def test_sample_outside_run_fails(tmp_path, table_writer):
    table = read_table(table_writer(tmp_path / "a.txt", {"time": np.array([0, 1, 2.0]), "x": np.array([0, 1, 2.0])}))
    with pytest.raises(MeasurementError):
        sample(table, "x", [3.0])
    with pytest.raises(MeasurementError):
        sample(table, "y", [1.0])


@pytest.mark.parametrize("text", ["", "time x\n0 1\n", "time x\n0 1\n1 nope\n", "time x\n0 1\n1 2 3\n", "x time\n0 1\n1 2\n",
                                  "time x\n1 1\n0 2\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "bad.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "none.txt")


def test_raw_round_trip(tmp_path, raw_writer):
    data = np.array([[0, 1.0, 2.0], [1e-9, 1.5, 2.5]])
    names, read = read_raw(raw_writer(tmp_path / "a.raw", ["time", "v(a)", "x1.b"], data))
    assert names == ["time", "a", "x1.b"]
    assert read == pytest.approx(data)


def test_truncated_raw_fails(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "a.raw", ["time", "a"], np.zeros((10, 2)))
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasurementError):
        read_raw(path)
    (tmp_path / "b.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "b.raw")
