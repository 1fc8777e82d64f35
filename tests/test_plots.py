# ------------------------------------------------------------------------------
# test_plots.py    Readers of the datasheet curves
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from iwami_sigma import MeasurementError
from iwami_sigma.model import read_settings
from iwami_sigma.plots import (coherent_scale, dc_errors, main, peak_amplitude, read_ron, read_settling,
                               read_sweep, render_layout, spec_folder, write_sources)
from iwami_sigma.spectrum import power_spectrum

HEADER = "amplitude_dbfs,sndr_db,hd3_dbc,sndr_seed_min_db,sndr_seed_max_db,sndr_seed_std_db\n"
SWEEP = HEADER + """-3,68.2,-73.1,67.9,68.6,0.21
-20,57.7,-77.1,57.4,58.3,0.28
-6,70.6,-82.9,70.1,71.0,0.33
-1,60.1,,59.9,60.2,0.11
"""


# ------------------------------------------------------------------------------
# Model sweep
# ------------------------------------------------------------------------------

def test_sweep_is_read_in_amplitude_order(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(SWEEP)
    sweep = read_sweep(path)
    assert sweep[:, 0].tolist() == [-20, -6, -3, -1]
    assert sweep[:, 1].tolist() == [57.7, 70.6, 68.2, 60.1]
    assert math.isnan(sweep[3, 2]) and sweep[0, 2] == -77.1
    assert sweep[1, 3:].tolist() == [70.1, 71.0, 0.33]
    assert peak_amplitude(sweep) == -6


def test_peak_is_the_highest_sndr_in_either_order():
    rising = np.array([[-6.0, 65.0, -80.0], [-3.0, 70.0, -75.0]])
    falling = np.array([[-6.0, 70.0, -80.0], [-3.0, 65.0, -75.0]])
    assert peak_amplitude(rising) == -3
    assert peak_amplitude(falling) == -6


@pytest.mark.parametrize("text", [
    HEADER.replace("amplitude_dbfs", "amplitude") + "-3,68.2,-73.1,67.9,68.6,0.21\n-6,70.6,-82.9,70.1,71.0,0.33\n",
    "amplitude_dbfs,sndr_db,hd3_dbc\n-3,68.2,-73.1\n-6,70.6,-82.9\n",
    HEADER + "-3,68.2,67.9,68.6,0.21\n-6,70.6,-82.9,70.1,71.0,0.33\n",
    HEADER + "-3,sixty,-73.1,67.9,68.6,0.21\n-6,70.6,-82.9,70.1,71.0,0.33\n",
    HEADER + "-3,nan,-73.1,67.9,68.6,0.21\n-6,70.6,-82.9,70.1,71.0,0.33\n",
    HEADER + "-3,68.2,inf,67.9,68.6,0.21\n-6,70.6,-82.9,70.1,71.0,0.33\n",
    HEADER + "-3,68.2,-73.1,67.9,,0.21\n-6,70.6,-82.9,70.1,71.0,0.33\n",
    HEADER + "-3,68.2,-73.1,68.4,68.6,0.21\n-6,70.6,-82.9,70.1,71.0,0.33\n",
    HEADER + "-3,68.2,-73.1,67.9,68.1,0.21\n-6,70.6,-82.9,70.1,71.0,0.33\n",
    HEADER + "-3,68.2,-73.1,67.9,68.6,-0.21\n-6,70.6,-82.9,70.1,71.0,0.33\n",
    HEADER + "3,68.2,-73.1,67.9,68.6,0.21\n-6,70.6,-82.9,70.1,71.0,0.33\n",
    HEADER + "-3,68.2,-73.1,67.9,68.6,0.21\n-3,70.6,-82.9,70.1,71.0,0.33\n",
    HEADER + "-3,68.2,-73.1,67.9,68.6,0.21\n",
    "",
])
def test_garbled_sweep_is_refused(tmp_path, text):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_sweep(path)


def test_missing_sweep_is_refused(tmp_path):
    with pytest.raises(MeasurementError):
        read_sweep(tmp_path / "sweep.csv")


def test_model_settings_must_be_known_numbers(tmp_path):
    path = tmp_path / "model_settings.json"
    path.write_text('{"hold1": 0.999, "seed": 1}')
    assert read_settings(path) == {"hold1": 0.999, "seed": 1}
    for text in ('{"hold1": "0.999"}', '{"gain": 1.0}', "[0.999]", "{}", '{"hold1": 0.9'):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            read_settings(path)


def test_spectrum_peak_reads_the_sine_amplitude():
    count = 8192
    samples = 0.5 * np.sin(2 * np.pi * 250 / count * np.arange(count) + 0.3)
    level = 10 * np.log10(np.max(power_spectrum(samples)) * coherent_scale(count))
    assert level == pytest.approx(-6.02, abs=0.01)


# ------------------------------------------------------------------------------
# DC mean error
# ------------------------------------------------------------------------------

def dc_run(folder, errors, rows=None):
    spec = folder / "spec"
    lines = ["row,where,value,unit,netlist"]
    for (corner, vin_fs), error in errors.items():
        lines.append(f"dc_mean,{corner} vin_fs={vin_fs},{abs(error):.5f},FS,schematic")
        run = spec / "modulator" / f"{corner}_vin_fs_{vin_fs}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"mean_error_fs = {abs(error):.5f}\nmean_signed_error_fs = {error:.5f}\n")
    lines += rows or []
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return spec


def test_dc_errors_keep_their_sign(tmp_path):
    spec = dc_run(tmp_path, {("tt", 0.5): 0.00781, ("tt", -0.5): -0.01562, ("ss_cold", 0.5): 0.0})
    points = dc_errors(spec, ["tt", "ss_cold"])
    assert points["tt"].tolist() == [[-0.5, -0.01562], [0.5, 0.00781]]
    assert points["ss_cold"].tolist() == [[0.5, 0.0]]


def test_dc_error_must_match_the_values_table(tmp_path):
    spec = dc_run(tmp_path, {("tt", 0.5): 0.00781})
    (spec / "modulator" / "tt_vin_fs_0.5" / "command.log").write_text("mean_signed_error_fs = 0.01562\n")
    with pytest.raises(MeasurementError, match="does not match"):
        dc_errors(spec, ["tt"])


def test_dc_errors_refuse_a_missing_corner_run_or_value(tmp_path):
    spec = dc_run(tmp_path, {("tt", 0.5): 0.0})
    with pytest.raises(MeasurementError, match="ff_hot"):
        dc_errors(spec, ["tt", "ff_hot"])
    (spec / "modulator" / "tt_vin_fs_0.5" / "command.log").unlink()
    with pytest.raises(MeasurementError):
        dc_errors(spec, ["tt"])
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ndc_mean,tt vin_fs=0.5,,FS,schematic\n")
    with pytest.raises(MeasurementError, match="not measured"):
        dc_errors(spec, ["tt"])


def test_run_folder_is_found_from_either_level(tmp_path):
    spec = dc_run(tmp_path / "iwami_sigma", {("tt", 0.5): 0.0})
    assert spec_folder(tmp_path) == spec
    assert spec_folder(tmp_path / "iwami_sigma") == spec
    with pytest.raises(MeasurementError):
        spec_folder(tmp_path / "other")


# ------------------------------------------------------------------------------
# Switch on-resistance and settling
# ------------------------------------------------------------------------------

def ron_run(folder, values, vdd="1.6"):
    (folder / "run.sp").write_text(f"* run\n.param vdd={vdd}\n.csparam vdd_level = {{vdd}}\n")
    lines = ["Doing analysis at TEMP = -40.000000"] + [f"ron_ohm = {value}" for value in values]
    (folder / "run.log").write_text("\n".join(lines) + "\nron_max_ohm = 137.2\n")
    return folder


def test_ron_levels_run_from_zero_to_vdd(tmp_path):
    levels, ron = read_ron(ron_run(tmp_path, [117.5 + index for index in range(17)]))
    assert levels[0] == 0 and levels[-1] == pytest.approx(1.6) and levels[8] == pytest.approx(0.8)
    assert ron[0] == 117.5 and ron[-1] == 133.5


@pytest.mark.parametrize("values", [[120.0] * 16, [120.0] * 16 + ["12o"], [120.0] * 16 + [-5.0]])
def test_short_or_garbled_ron_log_is_refused(tmp_path, values):
    with pytest.raises(MeasurementError):
        read_ron(ron_run(tmp_path, values))


def test_ron_log_with_an_unmeasured_level_is_refused(tmp_path):
    ron_run(tmp_path, [120.0] * 17)
    with open(tmp_path / "run.log", "a") as handle:
        handle.write("level 16 not measured\n")
    with pytest.raises(MeasurementError, match="not measured"):
        read_ron(tmp_path)


def test_ron_deck_without_a_supply_is_refused(tmp_path):
    ron_run(tmp_path, [120.0] * 17)
    (tmp_path / "run.sp").write_text("* run\n")
    with pytest.raises(MeasurementError):
        read_ron(tmp_path)


def test_settling_needs_the_held_run(tmp_path, table_writer):
    time = np.linspace(0, 8.6e-6, 1000)
    table_writer(tmp_path / "settling.txt", {"time": time, "y1": np.zeros_like(time)})
    with pytest.raises(MeasurementError):
        read_settling(tmp_path)


# ------------------------------------------------------------------------------
# Layout, sources and the command
# ------------------------------------------------------------------------------

def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no layout"):
        render_layout(folder=tmp_path)


def test_sources_keep_the_curves_not_drawn_again(tmp_path):
    path = tmp_path / "sources.txt"
    write_sources(path, {"ron.png": "run A", "spectrum.png": "run B"})
    write_sources(path, {"ron.png": "run C"})
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by make plots")
    assert [line.split(None, 1) for line in lines[1:]] == [["ron.png", "run C"], ["spectrum.png", "run B"]]


def test_command_fails_on_a_missing_run_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "plots"
    assert main(["--runs", str(tmp_path), "--out", str(out), "--only", "ron"]) == 1
    assert "no signoff run" in capsys.readouterr().err
    assert not out.exists()


def test_command_fails_on_a_garbled_input_and_writes_nothing(tmp_path, capsys):
    folder = tmp_path / "spec" / "ron" / "ss_cold"
    folder.mkdir(parents=True)
    ron_run(folder, [120.0] * 16)
    out = tmp_path / "plots"
    assert main(["--runs", str(tmp_path), "--out", str(out), "--only", "ron"]) == 1
    assert "16 lines of ron_ohm" in capsys.readouterr().err
    assert not out.exists()
