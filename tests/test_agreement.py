# ------------------------------------------------------------------------------
# test_agreement.py    Characterised steps against identified ones
# ------------------------------------------------------------------------------

import pytest

from iwami_sigma import MeasurementError
from iwami_sigma import agreement as a

SETTINGS = {"high0": -0.2466, "high1": 0.2470, "high2": 0.001, "high3": -0.002,
            "low0": 0.2474, "low1": 0.2468, "low2": 0.0, "low3": 0.0}


def test_characterised_step_evaluates_each_bit_cubic():
    assert a.characterised_step(SETTINGS, "high", 0.5) == pytest.approx(-0.2466 + 0.1235 + 0.00025 - 0.00025)
    assert a.characterised_step(SETTINGS, "low", -0.5) == pytest.approx(0.2474 - 0.1234)


def identified(offset_high=0.0, offset_low=0.0, x=0.5):
    return {"step_high_fs": a.characterised_step(SETTINGS, "high", x) + offset_high,
            "step_low_fs": a.characterised_step(SETTINGS, "low", x) + offset_low}


def test_compare_passes_steps_inside_the_limit():
    rows, failures = a.compare("full", SETTINGS, identified(2e-4, -2e-4), 0.5)
    assert failures == []
    assert [row[5] for row in rows] == pytest.approx([-2e-4, 2e-4])


@pytest.mark.parametrize("offsets, bit", [((3e-4, 0.0), "high"), ((0.0, -3e-4), "low")])
def test_compare_fails_either_bit_beyond_the_limit(offsets, bit):
    _, failures = a.compare("dc", SETTINGS, identified(*offsets), 0.5)
    assert len(failures) == 1 and f"v = {bit}" in failures[0]


def test_compare_refuses_missing_figures():
    with pytest.raises(MeasurementError):
        a.compare("full", SETTINGS, {"step_high_fs": 0.1}, 0.5)
    with pytest.raises(MeasurementError):
        a.compare("full", {"high0": 0.1}, identified(), 0.5)
    _, failures = a.compare("full", SETTINGS, {"step_high_fs": float("nan"), "step_low_fs": 0.37}, 0.5)
    assert len(failures) == 2
