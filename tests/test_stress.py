# ------------------------------------------------------------------------------
# test_stress.py    Device-voltage and well scan of the stress bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from iwami_sigma import MeasurementError
from iwami_sigma.netlist import devices
from iwami_sigma.stress import Voltages, main, scan

NETLIST = """* two cells
.subckt sw VDD VSS CK IN OUT
XMN IN GATE OUT WELL sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD  WELL VDD sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4
.ends
.subckt inv Y A VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ note
.ends
X1 VDD 0 CK A B sw
X2 VDD 0 CK C D sw
X3 E CK VDD 0 inv
X4 VDD 0 CK F buf
.subckt buf VDD VSS A Y
X1 M A VDD VSS inv
X2 Y M VDD VSS inv
.ends
"""

NODES = ["time", "vdd", "ck", "e", "f", "x4.m", "a", "b", "c", "d", "x1.gate", "x1.well", "x2.gate", "x2.well"]


def voltages(**levels):
    """Two time points; every node at 0 V unless given."""
    row = [levels.get(name.replace(".", "_"), 0.0) for name in NODES]
    data = np.array([[0.0] + [0.0] * (len(NODES) - 1), [1e-9] + row[1:]])
    return Voltages(NODES, data)


def test_flattened_names(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    found = {device.name: device for device in devices([tmp_path / "run.sp"])}
    assert found["x1.xmn"].nodes == ("a", "x1.gate", "b", "x1.well")
    assert found["x3.xmp"].nodes == ("e", "ck", "vdd", "vdd")
    assert found["x1.xd"].kind == "diode"
    assert len(found) == 10


def scan_of(tmp_path, **levels):
    (tmp_path / "run.sp").write_text(NETLIST)
    return scan(devices([tmp_path / "run.sp"]), voltages(vdd=1.8, **levels))


def test_gate_stress_known_answer_in_both_orders(tmp_path):
    first = scan_of(tmp_path, x1_gate=3.0, a=1.0, b=1.0, x1_well=1.0, x2_gate=2.5, c=0.0, d=0.0, x2_well=0.0)
    assert first["vgate"][0] == pytest.approx(2.5)
    assert first["vgate"][1] == "x2.xmn"
    second = scan_of(tmp_path, x2_gate=3.0, c=1.0, d=1.0, x2_well=1.0, x1_gate=2.5)
    assert second["vgate"][0] == pytest.approx(2.5)
    assert second["vgate"][1] == "x1.xmn"


def test_gate_bulk_counts(tmp_path):
    worst = scan_of(tmp_path, x1_gate=2.2, a=1.0, b=1.0, x1_well=0.1)
    assert worst["vgate"][0] == pytest.approx(2.1)
    assert worst["vgb"][0] == pytest.approx(2.1)
    assert worst["vgs"][0] == pytest.approx(1.8)


def test_gate_source_and_drain_apart(tmp_path):
    worst = scan_of(tmp_path, x1_gate=2.5, a=0.3, b=0.9, x1_well=1.0)
    assert worst["vgd"][0] == pytest.approx(2.2)
    assert worst["vgs"][0] == pytest.approx(1.8)
    # the inverters' PMOS devices see 1.8 V gate-source, and nothing else 1.6 V gate-drain
    worst = scan_of(tmp_path, x1_gate=2.5, a=0.9, b=0.3, x1_well=1.0)
    assert worst["vgd"][0] == pytest.approx(1.6)
    assert worst["vgs"][0] == pytest.approx(2.2)


def test_well_forward_bias_sign(tmp_path):
    forward = scan_of(tmp_path, x1_well=0.5, a=0.1, b=0.3)
    assert forward["well"][0] == pytest.approx(0.4)
    reverse = scan_of(tmp_path, x1_well=0.1, a=0.5, b=0.3)
    assert reverse["well"][0] == pytest.approx(0.0)
    assert scan_of(tmp_path, x2_well=0.2, c=0.0, d=0.05)["well"][0] == pytest.approx(0.2)


def test_rail_excess_of_gate_nodes(tmp_path):
    assert scan_of(tmp_path, x4_m=1.9)["rail"][0] == pytest.approx(0.1)
    assert scan_of(tmp_path, x4_m=-0.05)["rail"][0] == pytest.approx(0.05)
    pin = scan_of(tmp_path, ck=1.95, x4_m=1.82)
    assert pin["pin"][0] == pytest.approx(0.15)
    assert pin["rail"][0] == pytest.approx(0.02)


def test_missing_node_fails(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST + "X3 VDD 0 CK E F sw\n")
    with pytest.raises(MeasurementError):
        scan(devices([tmp_path / "run.sp"]), voltages(vdd=1.8))


def test_unknown_cell_and_open_subcircuit_fail(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST + "X3 VDD 0 CK E F nocell\n")
    with pytest.raises(MeasurementError):
        devices([tmp_path / "run.sp"])
    (tmp_path / "run.sp").write_text(".subckt a X\nXM X X X X sky130_fd_pr__nfet_01v8 W=1 L=1\n")
    with pytest.raises(MeasurementError):
        devices([tmp_path / "run.sp"])


def test_main_prints_figures_and_fails_without_raw(tmp_path, raw_writer, capsys):
    (tmp_path / "run.sp").write_text(NETLIST)
    assert main(["--dir", str(tmp_path)]) == 1
    row = [0.0, 1.8, 0, 0, 0, 0, 1.0, 1.0, 0, 0, 2.9, 1.0, 0, 0]
    raw_writer(tmp_path / "stress.raw", ["time", "v(vdd)", "v(ck)", "v(e)", "v(f)", "v(x4.m)", "v(a)", "v(b)", "v(c)", "v(d)", "v(x1.gate)", "v(x1.well)",
                                         "v(x2.gate)", "v(x2.well)"], np.array([row, [1e-9] + row[1:]]))
    assert main(["--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "vgate_max_v = 1.9000" in printed
    assert "well_fwd_max_v = 0.0000" in printed


def test_drain_source_and_reverse_junction(tmp_path):
    # the inverters hold 1.8 V across their off devices
    worst = scan_of(tmp_path, a=2.0, b=0.0, x1_well=0.0, x1_gate=0.0)
    assert worst["vds"][0] == pytest.approx(2.0)
    assert worst["vds"][1] == "x1.xmn"
    assert worst["reverse"][0] == pytest.approx(2.0)
    swapped = scan_of(tmp_path, c=0.0, d=2.1, x2_well=0.0)
    assert swapped["vds"][0] == pytest.approx(2.1)
    assert swapped["vds"][1] == "x2.xmn"


def test_worst_list_gives_each_instant_in_order(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    data = np.zeros((3, len(NODES)))
    data[:, 0] = [0.0, 1e-9, 2e-9]
    data[:, NODES.index("vdd")] = 1.8
    data[1, NODES.index("x2.gate")] = 2.2
    data[2, NODES.index("x1.gate")] = 2.5
    worst = scan(devices([tmp_path / "run.sp"]), Voltages(NODES, data))
    listed = worst["vgate"].top()
    assert [item for _, item, _ in listed[:2]] == ["x1.xmn", "x2.xmn"]
    assert listed[0][2] == pytest.approx(2e-9)
    assert listed[1][2] == pytest.approx(1e-9)
    assert listed[0][0] == pytest.approx(2.5)


def test_first_definition_of_a_cell_is_kept(tmp_path):
    extracted = tmp_path / "inv.extracted.spice"
    extracted.write_text(".subckt inv Y A VDD VSS\nX0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
                         "X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX2 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    (tmp_path / "run.sp").write_text(NETLIST)
    found = {device.name for device in devices([extracted, tmp_path / "run.sp"])}
    assert {"x3.x0", "x3.x1", "x3.x2"} <= found
    assert "x3.xmp" not in found
    schematic_first = {device.name for device in devices([tmp_path / "run.sp", extracted])}
    assert "x3.xmp" in schematic_first and "x3.x2" not in schematic_first
