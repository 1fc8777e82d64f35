# ------------------------------------------------------------------------------
# test_flow_bench.py    Figures report of the sequencer flow
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from iwami_sigma import MeasurementError
from iwami_sigma import flow_bench
from iwami_sigma.flow_bench import figures, read_report

CASES = Path(__file__).resolve().parent / "cases"


def test_known_report():
    values = figures(read_report(CASES / "flow_figures.txt"))
    assert values["slack_ns"] == pytest.approx(0.2126)
    assert values["violations"] == 6


def test_worst_corner_in_both_orders():
    # fast hold below slow hold, then slow hold below fast hold
    assert figures(read_report(CASES / "flow_figures.txt"))["slack_ns"] == pytest.approx(0.2126)
    assert figures(read_report(CASES / "flow_slow_hold.txt"))["slack_ns"] == pytest.approx(-0.35)


def test_worst_check_in_both_orders():
    # hold below setup, then a negative setup slack below every hold slack
    assert figures(read_report(CASES / "flow_figures.txt"))["slack_ns"] == pytest.approx(0.2126)
    assert figures(read_report(CASES / "flow_fast_setup.txt"))["slack_ns"] == pytest.approx(-1.25)


def test_printed_figures(capsys):
    assert flow_bench.main(["--report", str(CASES / "flow_figures.txt")]) == 0
    assert capsys.readouterr().out.splitlines() == ["slack_ns = 0.2126", "violations = 6"]


@pytest.mark.parametrize("name", ["flow_garbled.txt", "flow_no_antenna.txt", "flow_untimed.txt", "flow_absent.txt"])
def test_bad_report_fails(name, capsys):
    with pytest.raises(MeasurementError):
        read_report(CASES / name)
    assert flow_bench.main(["--report", str(CASES / name)]) != 0
    assert capsys.readouterr().out == ""


def test_repeated_figure_fails(tmp_path):
    text = (CASES / "flow_figures.txt").read_text() + "hold_fast 5.0\n"
    (tmp_path / "figures.txt").write_text(text)
    with pytest.raises(MeasurementError, match="twice"):
        read_report(tmp_path / "figures.txt")


def fake_flow(tmp_path, monkeypatch, body):
    script = tmp_path / "run_flow.sh"
    script.write_text(body)
    monkeypatch.setattr(flow_bench, "SCRIPT", script)
    return tmp_path / "work"


def test_failed_flow_fails(tmp_path, monkeypatch):
    work = fake_flow(tmp_path, monkeypatch, "exit 3\n")
    assert flow_bench.main(["--work", str(work)]) != 0


def test_flow_without_report_fails(tmp_path, monkeypatch):
    work = fake_flow(tmp_path, monkeypatch, "exit 0\n")
    assert flow_bench.main(["--work", str(work)]) != 0


def test_stale_report_is_not_read(tmp_path, monkeypatch):
    work = fake_flow(tmp_path, monkeypatch, "exit 0\n")
    stale = work / flow_bench.REPORT
    stale.parent.mkdir(parents=True)
    stale.write_text((CASES / "flow_figures.txt").read_text())
    assert flow_bench.main(["--work", str(work)]) != 0


def test_flow_report_is_read(tmp_path, monkeypatch, capsys):
    work = fake_flow(tmp_path, monkeypatch, f'mkdir -p "$1/{flow_bench.REPORT.parent}"\n'
                                            f'cp {CASES / "flow_slow_hold.txt"} "$1/{flow_bench.REPORT}"\n')
    assert flow_bench.main(["--work", str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == ["slack_ns = -0.3500", "violations = 0"]
