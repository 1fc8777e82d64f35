# ------------------------------------------------------------------------------
# test_reference.py    Reference impedance deck edits and ripple
# ------------------------------------------------------------------------------

from collections import Counter

import numpy as np
import pytest

from iwami_sigma import COUNTED_CYCLES, FIRST_COUNTED_CYCLE, PERIOD, MeasurementError, modulator_bench, reference
from iwami_sigma.deck import SPICEINIT, header_value
from iwami_sigma.waveform import read_table

CELLS = ["bootstrap_switch", "ota1", "ota2", "comparator", "clock_gen", "bias", "integrator1"]
VDD = 1.8
LAST_CYCLE = FIRST_COUNTED_CYCLE + COUNTED_CYCLES + 2


@pytest.fixture
def bench_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(modulator_bench, "link_cosim", lambda text, folder: text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\nR1 a b 1k\n.ends {cell}\n" for cell in CELLS))
    return modulator_bench.deck(tmp_path / "header.spice", netlist, 0.5, tmp_path)


def element_lines(text, letter):
    return [line for line in text.splitlines() if line[:1].upper() == letter and line.split()]


# ------------------------------------------------------------------------------
# Deck edits
# ------------------------------------------------------------------------------

def test_edit_replaces_the_two_resistors_and_adds_two_capacitors(bench_deck):
    edited = reference.decoupled(bench_deck, 100, 100e-12)
    before, after = Counter(bench_deck.splitlines()), Counter(edited.splitlines())
    assert sorted((before - after).elements()) == ["RREFN REFNS VREFN 10", "RREFP REFPS VREFP 10"]
    assert sorted((after - before).elements()) == ["CREFN VREFN 0 100p", "CREFP VREFP 0 100p",
                                                   "RREFN REFNS VREFN 100", "RREFP REFPS VREFP 100"]
    assert len(element_lines(edited, "C")) == len(element_lines(bench_deck, "C")) + 2
    assert len(element_lines(edited, "R")) == len(element_lines(bench_deck, "R"))


def test_bench_values_without_capacitor_leave_the_deck_alone(bench_deck):
    assert reference.decoupled(bench_deck, 10) == bench_deck


@pytest.mark.parametrize("line, replacement", [
    ("RREFP REFPS VREFP 10", ""),
    ("RREFN REFNS VREFN 10", ""),
    ("RREFP REFPS VREFP 10", "RREFP REFPS VREFP 10\nRREFP REFPS VREFP 10"),
    ("RREFP REFPS VREFP 10", "RREFP REFPS VREFX 10"),
    ("RREFP REFPS VREFP 10", "RREFP REFPS VREFP 10 tc1=0"),
    ("RREFN REFNS VREFN 10", "RREFN REFNS VREFN 10\nCREFN VREFN 0 1p"),
])
def test_deck_without_plain_reference_resistors_fails(bench_deck, line, replacement):
    assert line in bench_deck
    with pytest.raises(MeasurementError):
        reference.decoupled(bench_deck.replace(line, replacement), 100, 100e-12)


def test_reference_nodes_are_saved_and_written(bench_deck):
    text = reference.saved(bench_deck, ["vrefp", "vrefn"])
    for command in ("save", "wrdata"):
        [line] = [line for line in text.splitlines() if line.split()[:1] == [command]]
        assert line.endswith(" v(vrefp) v(vrefn)")
    with pytest.raises(MeasurementError):
        reference.saved(bench_deck.replace("\nsave ", "\n* "), ["vrefp"])


def test_header_gives_the_last_supply():
    assert header_value(".param vdd=1.6\n.param vdd = 1.8\n.param vin_fs=0.5\n", "vdd") == 1.8
    with pytest.raises(MeasurementError):
        header_value(".param vin_fs=0.5\n", "vdd")


# ------------------------------------------------------------------------------
# Ripple
# ------------------------------------------------------------------------------

def square_table(high_mv=1.0, low_mv=-1.0, bits=(1, 1, 1, 0)):
    """A 1.0 V reference with a square wave of one clock period, zero before reset, and a repeating bitstream."""
    offsets = np.array([0.0, 0.1, 0.25, 0.25, 0.75, 0.75, 0.9])
    wave = np.array([low_mv, low_mv, low_mv, high_mv, high_mv, low_mv, low_mv]) * 1e-3
    cycles = np.arange(LAST_CYCLE)
    time = ((cycles[:, None] + offsets) * PERIOD).ravel()
    difference = np.where(time < 16 * PERIOD, 0.0, 1.0 + np.tile(wave, LAST_CYCLE))
    stream = np.repeat([bits[cycle % len(bits)] for cycle in cycles], len(offsets)) * VDD
    zero = np.zeros_like(time)
    return {"time": time, "bs": stream, "xmod.y1p": zero, "xmod.y1n": zero, "xmod.y2p": zero, "xmod.y2n": zero,
            "vrefp": 0.9 + difference / 2, "vrefn": 0.9 - difference / 2}


def test_square_wave_ripple_is_its_amplitude(tmp_path, table_writer):
    table = read_table(table_writer(tmp_path / "modulator.txt", square_table()))
    values = reference.ripple(table)
    assert values["reference_mean_v"] == pytest.approx(1.0, abs=1e-9)
    assert values["ripple_mv"] == pytest.approx(1.0, abs=1e-6)


def test_swapped_references_change_the_sign_of_the_mean(tmp_path, table_writer):
    table = square_table()
    table["vrefp"], table["vrefn"] = table["vrefn"], table["vrefp"]
    assert reference.ripple(table)["reference_mean_v"] == pytest.approx(-1.0, abs=1e-9)


def test_mean_is_taken_over_time_not_samples():
    # 4 mV for the first quarter of each period, sampled 40 times, ramping to 0 V at 0.5 and back from 0.75
    offsets = np.concatenate((np.linspace(0.0, 0.25, 41), [0.5, 0.75]))
    pulse = np.where(offsets <= 0.25, 4e-3, 0.0)
    time = ((np.arange(LAST_CYCLE)[:, None] + offsets) * PERIOD).ravel()
    difference = 1.0 + np.tile(pulse, LAST_CYCLE)
    values = reference.ripple({"time": time, "vrefp": 0.9 + difference / 2, "vrefn": 0.9 - difference / 2})
    assert values["reference_mean_v"] == pytest.approx(1.002, abs=1e-9)
    assert values["ripple_mv"] == pytest.approx(2.0, abs=1e-6)


def test_run_ending_with_the_counted_cycles_is_read(tmp_path, table_writer):
    table = square_table()
    end = (FIRST_COUNTED_CYCLE + COUNTED_CYCLES) * PERIOD
    kept = table["time"] <= end * (1 - 1e-12)
    table = {name: np.append(values[kept], values[kept][-1]) for name, values in table.items()}
    # ngspice prints the last time a few parts in 1e12 short of the stop time
    table["time"][-1] = end * (1 - 3e-12)
    assert table["time"][-1] < end
    table = read_table(table_writer(tmp_path / "modulator.txt", table))
    assert reference.ripple(table)["ripple_mv"] == pytest.approx(1.0, abs=1e-6)
    short = {name: values[:-2] for name, values in table.items()}
    with pytest.raises(MeasurementError):
        reference.ripple(short)


def test_disturbance_outside_counted_cycles_is_ignored():
    table = square_table()
    late = table["time"] > (FIRST_COUNTED_CYCLE + COUNTED_CYCLES) * PERIOD
    table["vrefp"] = np.where(late, 1.8, table["vrefp"])
    assert reference.ripple(table)["ripple_mv"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "time v(vrefp) v(vrefn)\n",
    "time v(vrefp) v(vrefn)\n0 1.4 0.4\n1e-6 1.4\n2e-4 1.4 0.4\n",
    "time v(vrefp) v(vrefn)\n0 1.4 0.4\n1e-6 1.4 ref\n2e-4 1.4 0.4\n",
    "time v(vrefp) v(vrefn)\n0 1.4 0.4\n1e-6 1.4 nan\n2e-4 1.4 0.4\n",
    "time v(vrefp)\n0 1.4\n1e-6 1.4\n2e-4 1.4\n",
    "time v(vrefp) v(vrefn)\n0 1.4 0.4\n1e-6 1.4 0.4\n2e-5 1.4 0.4\n",
])
def test_empty_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "modulator.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        reference.ripple(read_table(path))


def test_empty_columns_fail():
    empty = np.zeros(0)
    with pytest.raises(MeasurementError):
        reference.ripple({"time": empty, "vrefp": empty, "vrefn": empty})


# ------------------------------------------------------------------------------
# Whole command
# ------------------------------------------------------------------------------

@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "tt_vin_fs_0.5"
    folder.mkdir()
    (folder / "header.spice").write_text(f"* tt vin_fs=0.5\n.param vdd={VDD}\n")
    (folder / "cells.spice").write_text(".subckt ota1 a b\n.ends ota1\n")
    return folder


def fake_runs(monkeypatch, table_writer, garbled=None):
    """Stand-ins for the deck and ngspice that write a square-wave table and a log for each case."""
    decks = {}

    def deck(header, netlist, vin_fs, folder):
        return "RREFP REFPS VREFP 10\nRREFN REFNS VREFN 10\n.control\nsave v(bs)\nwrdata modulator.txt v(bs)\n.endc\n"

    def run(text, folder, name):
        decks[folder.name] = text
        bits = (1, 1, 1, 0) if folder.name.endswith("_0.5") else (0, 0, 0, 1)
        table_writer(folder / "modulator.txt", square_table(bits=bits))
        if folder.name == garbled:
            (folder / "modulator.txt").write_text("time v(bs)\n0 garbled\n")
        (folder / f"{name}.log").write_text("Total analysis time (seconds) = 12.5\n")
        return ""

    monkeypatch.setattr(reference, "deck", deck)
    monkeypatch.setattr(reference, "run", run)
    return decks


def test_every_case_is_run_and_written(tmp_path, run_folder, monkeypatch, table_writer, capsys):
    decks = fake_runs(monkeypatch, table_writer)
    assert reference.main(["--run", str(run_folder), "--out", str(tmp_path / "out"), "--jobs", "1"]) == 0
    assert sorted(decks) == sorted(reference.case_name(*case) for case in reference.CASES)
    assert "CREFP VREFP 0 100p" in decks["100ohm_100pf_vin_fs_-0.5"]
    assert "CREFP" not in decks["10ohm_0pf_vin_fs_0.5"]
    assert (tmp_path / "out" / "spiceinit" / ".spiceinit").read_text().splitlines() == list(SPICEINIT)
    lines = (tmp_path / "out" / "reference.csv").read_text().splitlines()
    assert lines[0].split(",") == ["case", *reference.COLUMNS]
    rows = {line.split(",")[0]: dict(zip(reference.COLUMNS, map(float, line.split(",")[1:]))) for line in lines[1:]}
    assert len(rows) == 4
    for row in rows.values():
        assert row["mean_error_fs"] == 0 and row["ripple_mv"] == pytest.approx(1.0) and row["cpu_s"] == 12.5
        assert row["ones_density"] == (0.75 if row["vin_fs"] > 0 else 0.25)
    assert "100ohm_100pf_vin_fs_-0.5" in capsys.readouterr().out


def test_garbled_case_fails_and_writes_no_figures(tmp_path, run_folder, monkeypatch, table_writer, capsys):
    fake_runs(monkeypatch, table_writer, garbled="100ohm_100pf_vin_fs_0.5")
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "reference.csv").write_text("case\n")
    assert reference.main(["--run", str(run_folder), "--out", str(tmp_path / "out")]) != 0
    output = capsys.readouterr()
    assert "100ohm_100pf_vin_fs_0.5" in output.err
    assert "100ohm_100pf_vin_fs_0.5 " not in output.out
    assert not (tmp_path / "out" / "reference.csv").exists()


def test_run_folder_without_header_fails(tmp_path, run_folder):
    (run_folder / "header.spice").unlink()
    assert reference.main(["--run", str(run_folder), "--out", str(tmp_path / "out")]) != 0
    (run_folder / "header.spice").write_text("* tt\n")
    assert reference.main(["--run", str(run_folder), "--out", str(tmp_path / "out")]) != 0
