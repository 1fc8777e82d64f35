# ------------------------------------------------------------------------------
# test_benches.py    Post scripts and the modulator command on bad input
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from iwami_sigma import COUNTED_CYCLES, FIRST_COUNTED_CYCLE, PERIOD, comparator_bench, modulator_bench, startup, testmode
from iwami_sigma.speed import cpu_seconds

from test_bitstream import square_table


def test_testmode_counts_each_window(tmp_path, table_writer, capsys):
    pattern = [1] * 304
    pattern[32:160] = [1, 1, 0, 1] * 32
    pattern[176:304] = [1, 0, 0, 0] * 32
    table_writer(tmp_path / "testmode.txt", square_table(pattern))
    assert testmode.main(["--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "count_high = 96" in printed
    assert "count_low = 32" in printed


def test_testmode_short_run_fails(tmp_path, table_writer):
    table_writer(tmp_path / "testmode.txt", square_table([1, 0], cycles=200))
    assert testmode.main(["--dir", str(tmp_path), "--vdd", "1.8"]) == 1


def test_startup_reads_common_modes(tmp_path, table_writer, capsys):
    time = np.linspace(0, 40 * PERIOD, 4001)
    settled = time > 20.5 * PERIOD
    vcm = np.full_like(time, 0.9)
    table = {"time": time, "vcm": vcm,
             "y1p": np.where(settled, 1.1, 1.3), "y1n": np.where(settled, 0.7, 0.9),
             "y2p": vcm, "y2n": vcm}
    table_writer(tmp_path / "startup.txt", table)
    assert startup.main(["--dir", str(tmp_path)]) == 0
    assert "settle_cycles = 15" in capsys.readouterr().out
    del table["y2n"]
    table_writer(tmp_path / "startup.txt", table)
    assert startup.main(["--dir", str(tmp_path)]) == 1


def test_modulator_without_input_or_settings_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VIN_FS", raising=False)
    assert modulator_bench.main() != 0
    monkeypatch.setenv("SIGNOFF_VIN_FS", "0.5")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modulator_bench.main() != 0


@pytest.mark.parametrize("usual, largest", [(0.003, -0.007), (-0.007, 0.003)])
def test_comparator_figures_take_the_largest_shift_in_either_order(usual, largest):
    found = {"thresholds_v": {-0.3: 0.0042, 0.3: -0.0018, -0.9: 0.0105, 0.9: -0.0121},
             "pull_v": {0.3: usual, 0.9: largest}, "offset_v": 0.0012}
    values = comparator_bench.figures(found)
    assert values["pull_max_mv"] == pytest.approx(7.0)
    assert values["pull_after_300_mv"] == pytest.approx(1e3 * usual)
    assert values["threshold_after_minus_900_mv"] == pytest.approx(10.5)
    assert values["threshold_after_plus_300_mv"] == pytest.approx(-1.8)
    assert values["offset_mv"] == pytest.approx(1.2)


def test_comparator_without_settings_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert comparator_bench.main() != 0


def test_cpu_time_from_log():
    assert cpu_seconds("x\nTotal analysis time (seconds) = 12.5\n") == pytest.approx(12.5)
    with pytest.raises(Exception):
        cpu_seconds("nothing here")


def test_speed_finds_runs_by_corner(tmp_path, capsys):
    from iwami_sigma.speed import main as speed

    cycles = FIRST_COUNTED_CYCLE + COUNTED_CYCLES
    for folder, seconds in (("tt_vin_fs_0.5", 1.0 * cycles), ("ss_cold_vin_fs_0.5", 2.0 * cycles)):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "modulator.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    assert speed([str(tmp_path), "tt"]) == 0
    assert "1.000 s per cycle" in capsys.readouterr().out
    assert speed([str(tmp_path), "ss_cold"]) == 0
    assert "2.000 s per cycle" in capsys.readouterr().out
    assert speed([str(tmp_path), "ff_hot"]) == 1
