# ------------------------------------------------------------------------------
# test_deck.py    Cell definitions in the modulator command's deck
# ------------------------------------------------------------------------------

import re

import pytest

from iwami_sigma import MeasurementError, modulator_bench
from iwami_sigma.deck import check_single_definitions, drop_cells

LISTED = ["bootstrap_switch", "ota1", "ota2", "comparator", "clock_gen", "bias", "integrator1"]


def netlist_file(path, cells, marker="extracted"):
    text = "".join(f".subckt {cell} a b\n* {marker} {cell}\nR1 a b 1k\n.ends {cell}\n" for cell in cells)
    path.write_text(text)
    return path


def definitions(text, cell):
    return len(re.findall(rf"(?im)^\s*\.subckt\s+{cell}\b", text))


@pytest.fixture
def plain_deck(monkeypatch):
    monkeypatch.setattr(modulator_bench, "link_cosim", lambda text, folder: text)
    return modulator_bench.deck


def test_listed_cells_come_from_the_netlist_alone(tmp_path, plain_deck):
    netlist = netlist_file(tmp_path / "netlist.spice", LISTED)
    text = plain_deck(tmp_path / "header.spice", netlist, 0.5, tmp_path)
    body = text.split(f".include {netlist}", 1)[1]
    for cell in LISTED:
        assert definitions(body, cell) == 0, cell
    for cell in ("integrator2", "modulator"):
        assert definitions(body, cell) == 1, cell
    assert "XINT1" in body


def test_unlisted_integrator_stays_in_the_deck(tmp_path, plain_deck):
    netlist = netlist_file(tmp_path / "netlist.spice", LISTED[:-1])
    text = plain_deck(tmp_path / "header.spice", netlist, 0.5, tmp_path)
    assert definitions(text, "integrator1") == 1


def test_missing_or_empty_netlist_fails(tmp_path, plain_deck):
    with pytest.raises(MeasurementError):
        plain_deck(tmp_path / "header.spice", tmp_path / "absent.spice", 0.5, tmp_path)
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(MeasurementError):
        plain_deck(tmp_path / "header.spice", tmp_path / "empty.spice", 0.5, tmp_path)


def test_twice_defined_cell_fails(tmp_path, plain_deck):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(netlist_file(tmp_path / "a.spice", ["ota1"]).read_text() * 2)
    with pytest.raises(MeasurementError):
        plain_deck(tmp_path / "header.spice", netlist, 0.5, tmp_path)


def test_drop_keeps_other_cells_and_refuses_an_open_subcircuit():
    text = ".subckt a x\nR1 x 0 1\n.ends a\n.subckt b x\nR2 x 0 1\n.ends b\n"
    kept = drop_cells(text, ["A"])
    assert definitions(kept, "a") == 0 and definitions(kept, "b") == 1
    assert "R2" in kept and "R1" not in kept
    with pytest.raises(MeasurementError):
        drop_cells(".subckt a x\nR1 x 0 1\n", ["a"])
    with pytest.raises(MeasurementError):
        check_single_definitions(text + text)
