# ------------------------------------------------------------------------------
# test_steps.py    Cuts of the step control, inferred from accepted points
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from iwami_sigma import PERIOD, MeasurementError
from iwami_sigma import steps as s

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "steps_deck.sp"
STOP = 4e-6
SIZE = 8e-9

# Corners of the deck: the clock, the supply ramp and the input step
CLOCK = (np.arange(12)[:, None] * PERIOD + np.array([0, 1e-9, PERIOD / 2, PERIOD / 2 + 1e-9])[None, :]).ravel()
NUMERIC = np.array([2e-6, 4 * PERIOD + 0.5e-6, 2.1e-6])
CORNERS = np.union1d(CLOCK[CLOCK <= STOP], NUMERIC)

CYCLES = np.arange(10)
EARLY = CYCLES * PERIOD + 3.5e-9
LATE = CYCLES * PERIOD + 105.5e-9
AFTER_FALL = CYCLES * PERIOD + PERIOD / 2 + 12.5e-9


def grid(corners, cuts, size=SIZE):
    """Accepted times of a step control that takes steps of size, a tenth of it after
    each corner, a short step to land on each corner, and a quarter of the last step
    from each cut, which lies on a point of its own."""
    corners = {float(time) for time in corners if 0 < time < STOP} | {STOP}
    cuts = {float(time) for time in cuts}
    times, step = [0.0], size
    for end in sorted(corners | cuts):
        start = times[-1]
        if start in cuts:
            base = step / 4
        else:
            base = size
            times.append(start + base / 10)
        if end in cuts:
            count = int(np.ceil((end - times[-1]) / base))
            times.extend(times[-1] + (end - times[-1]) * np.arange(1, count + 1) / count)
            times[-1] = end
        else:
            while end - times[-1] > base * (1 + 1e-9):
                times.append(times[-1] + base)
            times.append(end)
        step = times[-1] - times[-2]
    return np.array(times)


def nonzero_bins(result):
    """Cuts of each occupied phase bin, keyed by the bin's lower edge in ns."""
    bins, counts = result["bins"], result["cut_histogram"]
    return {round(bins[index] * 1e9, 4): int(counts[index]) for index in np.flatnonzero(counts)}


def run(cuts, period=PERIOD, first=0.0):
    found = s.source_corners(DECK, period, STOP)
    return s.analyse(grid(CORNERS, cuts), found["corners"], period, first)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_gives_clock_and_numeric_corners_and_names_the_rest():
    found = s.source_corners(DECK, PERIOD, STOP)
    assert found["corners"] == pytest.approx(CORNERS, abs=1e-15)
    assert sorted(found["read"]) == ["VCK PULSE", "VSTEP PWL", "VSUP PWL"]
    assert dict(found["skipped"]) == {"VODD PWL": "no parameter later",
                                      "VWAVE SIN": "only PULSE and PWL corners are read"}
    assert found["notes"] == []


def test_other_period_is_noted_and_moves_the_clock_corners():
    found = s.source_corners(DECK, 2 * PERIOD, STOP)
    assert "390.625 ns" in found["notes"][0]
    assert not np.any(np.isclose(found["corners"], 1.5 * PERIOD, rtol=0, atol=1e-15))


@pytest.mark.parametrize("text, value", [("period/2-1n", PERIOD / 2 - 1e-9), ("16.25*period", 16.25 * PERIOD),
                                         ("2^3*1meg", 8e6), ("-(ramp+1u)/3", -1e-6)])
def test_brace_expressions(text, value):
    assert s.expression(text, {"period": repr(PERIOD), "ramp": "2u"}) == pytest.approx(value)


@pytest.mark.parametrize("text", ["later*2", "min(1n, 2n)", "1n +", "a", "1/0"])
def test_unreadable_expressions(text):
    with pytest.raises(s.Unreadable):
        s.expression(text, {"a": "b", "b": "a"})


def test_repeating_pwl_with_delay():
    corners = s.pwl_corners(["0", "0", "1n", "1", "3n", "0"], "r=1n td=10n", {}, 20e-9)
    assert corners[corners <= 20e-9] == pytest.approx(np.array([10, 11, 13, 15, 17, 19]) * 1e-9)


# ------------------------------------------------------------------------------
# Cuts and phases
# ------------------------------------------------------------------------------

def test_phase_bins_are_fine_after_each_edge():
    bins = s.phase_bins(PERIOD)
    assert len(bins) == 77
    assert np.diff(bins[:21]) == pytest.approx(np.full(20, 1e-9))
    assert bins[20:39] == pytest.approx(np.append(np.arange(20, 191, 10) * 1e-9, PERIOD / 2))
    assert bins[38:58] - PERIOD / 2 == pytest.approx(np.arange(20) * 1e-9)
    assert bins[-1] == PERIOD


def test_known_cuts_come_out_in_their_bins():
    result = run(np.concatenate([EARLY, LATE, AFTER_FALL]))
    assert result["cuts"] == 30
    assert nonzero_bins(result) == {3.0: 10, 100.0: 10, 207.3125: 10}
    assert result["cycles"] == pytest.approx(STOP / PERIOD)
    assert result["points"] == len(grid(CORNERS, np.concatenate([EARLY, LATE, AFTER_FALL])))


def test_short_steps_onto_corners_are_no_cuts():
    time = grid(CORNERS, EARLY)
    step = np.diff(time)
    landing = [np.flatnonzero(np.isclose(time, corner, rtol=0, atol=1e-15))[0] - 1 for corner in NUMERIC]
    assert all(step[index] < 0.9 * step[index - 1] for index in landing)
    assert s.analyse(time, CORNERS, PERIOD)["cuts"] == 10
    assert s.analyse(time, CLOCK, PERIOD)["cuts"] > 10


def test_counting_from_a_later_time():
    result = run(EARLY, first=5 * PERIOD)
    assert result["cuts"] == 5
    assert result["cycles"] == pytest.approx((STOP - 5 * PERIOD) / PERIOD)


def test_doubled_period_shows_in_the_phases():
    result = run(EARLY, period=2 * PERIOD)
    assert nonzero_bins(result) != {3.0: 10}
    assert result["cut_histogram"][3] < 10


def test_swapped_clock_edge_shows_in_the_phases():
    assert nonzero_bins(run(EARLY)) == {3.0: 10}
    assert nonzero_bins(run(EARLY + PERIOD / 2)) == {198.3125: 10}


@pytest.mark.parametrize("time", [[0.0, 1e-9], [0.0, 1e-9, 1e-9, 2e-9]])
def test_short_or_stalled_time_fails(time):
    with pytest.raises(MeasurementError):
        s.analyse(np.array(time), np.zeros(0))


def test_nothing_left_after_first_fails():
    with pytest.raises(MeasurementError):
        run(EARLY, first=STOP)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def rusage_log(text, path, accepted, rejected):
    text = text.replace("= 40515", f"= {accepted + rejected}").replace("= 31747", f"= {accepted}")
    path.write_text(text.replace("= 8768", f"= {rejected}"))
    return path


def row(out, label):
    """Words after the label on the first line that starts with it."""
    line = next(line for line in out.splitlines() if line.strip().startswith(label))
    return line.strip()[len(label):].split()


def test_command_line_prints_figures(tmp_path, table_writer, rusage_text, capsys):
    time = grid(CORNERS, EARLY)
    table = table_writer(tmp_path / "run.txt", {"time": time, "y": np.zeros_like(time)})
    log = rusage_log(rusage_text, tmp_path / "run.log", len(time), 25)
    assert s.main([str(table), str(DECK), "--log", str(log)]) == 0
    out = capsys.readouterr().out
    assert "not read     VODD PWL: no parameter later" in out
    assert row(out, "accepted points") == [f"{len(time)}", f"{len(time) / (STOP / PERIOD):.2f}"]
    assert row(out, "inferred cuts") == ["10", f"{10 / (STOP / PERIOD):.2f}"]
    assert row(out, "rejected points") == ["25", f"{25 / (STOP / PERIOD):.2f}"]
    assert row(out, "rise") == ["3.0", "4.0", "10", f"{10 / (STOP / PERIOD):.3f}", "20", "#" * s.BAR_WIDTH]


@pytest.mark.parametrize("fault", ["no table", "garbled line", "two points", "no rusage", "other run", "no log",
                                   "no deck", "bad period"])
def test_command_line_fails_on_bad_input(tmp_path, table_writer, rusage_text, capsys, fault):
    time = grid(CORNERS, EARLY)
    table = table_writer(tmp_path / "run.txt", {"time": time, "y": np.zeros_like(time)})
    log = rusage_log(rusage_text, tmp_path / "run.log", len(time), 25)
    arguments = [str(table), str(DECK), "--log", str(log)]
    if fault == "no table":
        table.unlink()
    elif fault == "garbled line":
        lines = table.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        table.write_text("\n".join(lines) + "\n")
    elif fault == "two points":
        table_writer(table, {"time": time[:2], "y": np.zeros(2)})
        rusage_log(rusage_text, log, 2, 0)
    elif fault == "no rusage":
        log.write_text("\n".join(line for line in log.read_text().splitlines() if "timepoints" not in line))
    elif fault == "other run":
        rusage_log(rusage_text, log, len(time) + 1, 25)
    elif fault == "no log":
        log.unlink()
    elif fault == "no deck":
        arguments[1] = str(tmp_path / "none.sp")
    else:
        arguments += ["--period", "fast"]
    assert s.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("steps: ")
