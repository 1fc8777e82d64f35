# ------------------------------------------------------------------------------
# test_edges.py    Time-step marker and command-bench decks
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from iwami_sigma import PERIOD, MeasurementError
from iwami_sigma.deck import expand, link_cosim
from iwami_sigma.edges import corners


def test_marker_is_dense_only_near_edges():
    times = np.array(corners())
    steps = np.diff(times)
    assert times[0] == 0 and times[-1] == pytest.approx(PERIOD, abs=1e-18)
    start = times[:-1]
    near = (start < 4.9e-9) | ((start >= PERIOD / 2 - 1.99e-9) & (start < PERIOD / 2 + 4.9e-9)) | (start > PERIOD - 1.99e-9)
    assert steps[near] == pytest.approx(20e-12, rel=1e-6)
    assert steps.max() > 100e-9
    assert np.sum(np.abs(times - PERIOD / 2) <= 2.0001e-9) == 201


def test_expand_reads_project_includes(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "a.sp").write_text("R1 a b 1k\n.include design/b.sp\n")
    (tmp_path / "design" / "b.sp").write_text('.model m d_cosim(sim_args=["$ROOT/x.vvp"])\n')
    (tmp_path / "top.sp").write_text("* top\n.include design/a.sp\n.include /elsewhere/models.lib\n")
    text = expand(tmp_path / "top.sp", tmp_path)
    assert "R1 a b 1k" in text and f"{tmp_path}/x.vvp" in text and ".include /elsewhere/models.lib" in text


def test_cosim_link_and_missing_logic(tmp_path):
    (tmp_path / "x.vvp").write_text("")
    line = f'.model seq d_cosim(simulation="ivlng" sim_args=["{tmp_path}/x.vvp"])'
    assert 'sim_args=["./cosim0.vvp"]' in link_cosim(line, tmp_path)
    assert (tmp_path / "cosim0.vvp").is_symlink()
    with pytest.raises(MeasurementError):
        link_cosim(line.replace("x.vvp", "y.vvp"), tmp_path)
    with pytest.raises(MeasurementError):
        expand(tmp_path / "none.sp", tmp_path)
