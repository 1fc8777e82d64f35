# ------------------------------------------------------------------------------
# test_logic_bench.py    Result lines and runs of the sequencer benches
# ------------------------------------------------------------------------------

import pytest

from iwami_sigma import MeasurementError
from iwami_sigma import logic_bench
from iwami_sigma.logic_bench import failures, total

LOG = """cycle 176, high 92: FAIL is 1, expected 0
cycle 177, high 92: FAIL is 1, expected 0
test_sequencer_tb: 3 failures in 26964 checks
test_sequencer_tb.sv:303: $finish called at 2629296875 (1ps)
"""


def test_known_result():
    assert failures("test_sequencer_tb", LOG) == 3


def test_both_benches_added():
    logs = {"test_sequencer_tb": "test_sequencer_tb: 2 failures in 100 checks\n",
            "test_sequencer_reset_tb": "test_sequencer_reset_tb: 5 failures in 40 checks\n"}
    assert total(logs) == 7
    logs["test_sequencer_tb"] = "test_sequencer_tb: 0 failures in 100 checks\n"
    assert total(logs) == 5


@pytest.mark.parametrize("text", [
    "",
    "cycle 4, first reset: TLVL x\n",
    "test_sequencer_tb: three failures in 100 checks\n",
    "test_sequencer_tb: 3 failures\n",
    "test_sequencer_tb: -1 failures in 100 checks\n",
    "test_sequencer_tb: 0 failures in 0 checks\n",
    "test_sequencer_reset_tb: 0 failures in 100 checks\n",
    "test_sequencer_tb: 0 failures in 100 checks\ntest_sequencer_tb: 0 failures in 100 checks\n",
])
def test_bad_result_fails(text):
    with pytest.raises(MeasurementError):
        failures("test_sequencer_tb", text)


def test_one_bad_log_fails_the_total():
    logs = {"test_sequencer_tb": "test_sequencer_tb: 0 failures in 100 checks\n",
            "test_sequencer_reset_tb": "FATAL: ran past 8192 cycles\n"}
    with pytest.raises(MeasurementError):
        total(logs)


def test_clean_sequencer_end_to_end(tmp_path, capsys):
    assert logic_bench.main(["--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "failures = 0\n"


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main(["--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("body", [
    "module broken_tb; initial begin $display(\"broken_tb: 0 failures in 1 checks\") end endmodule\n",
    "module broken_tb; initial $finish; endmodule\n",
    "module broken_tb; initial $fatal(1, \"stopped\"); endmodule\n",
])
def test_compile_error_or_silent_run_fails(tmp_path, monkeypatch, capsys, body):
    source = tmp_path / "broken_tb.sv"
    source.write_text(body)
    monkeypatch.setattr(logic_bench, "BENCHES", {"broken_tb": [source]})
    assert logic_bench.main(["--dir", str(tmp_path / "run")]) != 0
    assert capsys.readouterr().out == ""


def test_missing_source_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "BENCHES", {"test_sequencer_tb": [tmp_path / "absent.sv"]})
    assert logic_bench.main(["--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""
