# ------------------------------------------------------------------------------
# test_tolerance.py    Loop fit and verdict of the tolerance check
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from iwami_sigma import COUNTED_CYCLES, FIRST_COUNTED_CYCLE, PERIOD, MeasurementError
from iwami_sigma import tolerance as t

VDD = 1.8

KNOWN = {"step_high_fs": -0.1231, "step_low_fs": 0.3712, "hold1": 0.9991, "gain2_y1": 0.4983, "gain2_bit": 0.2507,
         "hold2": 0.9986, "constant2_fs": 2.0e-4}


def loop_record(x=0.5, steps=255, offset=3e-3, **changes):
    """States and bits of a loop with the known steps, holds and gains."""
    known = dict(KNOWN, **changes)
    y1, y2 = np.zeros(steps + 1), np.zeros(steps + 1)
    y1[0], y2[0] = 0.01 * x, 0.02
    decided = np.zeros(steps, dtype=int)
    for n in range(steps):
        high = y2[n] + offset >= 0
        decided[n] = int(high)
        bit = 1.0 if high else -1.0
        y1[n + 1] = known["hold1"] * y1[n] + (known["step_high_fs"] if high else known["step_low_fs"])
        y2[n + 1] = (known["hold2"] * y2[n] + known["gain2_y1"] * y1[n] - known["gain2_bit"] * bit
                     + known["constant2_fs"])
    return y1, y2, decided


# ------------------------------------------------------------------------------
# Loop fit
# ------------------------------------------------------------------------------

def test_fit_recovers_known_steps_holds_and_gains():
    fit = t.fit_loop(*loop_record())
    for name, value in KNOWN.items():
        assert fit[name] == pytest.approx(value, abs=1e-9), name
    assert fit["residual1_fs"] < 1e-9 and fit["residual2_fs"] < 1e-9


def test_fit_tells_the_two_bits_apart():
    fit = t.fit_loop(*loop_record(x=-0.5, step_high_fs=-0.3702, step_low_fs=0.1244))
    assert fit["step_high_fs"] == pytest.approx(-0.3702, abs=1e-9)
    assert fit["step_low_fs"] == pytest.approx(0.1244, abs=1e-9)


def test_swapped_bit_leaves_a_large_residual():
    y1, y2, decided = loop_record()
    decided[120] = 1 - decided[120]
    fit = t.fit_loop(y1, y2, decided)
    assert fit["residual1_fs"] > 10 * t.RESIDUAL_FS
    assert fit["residual2_fs"] > 10 * t.RESIDUAL_FS


@pytest.mark.parametrize("shift", [1, -1])
def test_bits_one_cycle_off_leave_a_large_residual(shift):
    y1, y2, decided = loop_record(steps=256)
    if shift > 0:
        fit = t.fit_loop(y1[:-1], y2[:-1], decided[1:])
    else:
        fit = t.fit_loop(y1[1:], y2[1:], decided[:-1])
    assert fit["residual1_fs"] > 10 * t.RESIDUAL_FS
    assert fit["residual2_fs"] > 10 * t.RESIDUAL_FS


def garbled(kind):
    y1, y2, decided = loop_record()
    if kind == "short":
        return y1[:16], y2[:16], decided[:15]
    if kind == "lengths":
        return y1, y2, decided[:-1]
    if kind == "unequal states":
        return y1, y2[:-1], decided
    if kind == "not finite":
        y1[40] = np.nan
    if kind == "not a bit":
        decided[3] = 2
    if kind == "one bit only":
        decided[:] = 1
    if kind == "constant y1":
        y1[:] = 0.1
    return y1, y2, decided


@pytest.mark.parametrize("kind", ["short", "lengths", "unequal states", "not finite", "not a bit", "one bit only",
                                  "constant y1"])
def test_garbled_record_fails(kind):
    with pytest.raises(MeasurementError):
        t.fit_loop(*garbled(kind))


# ------------------------------------------------------------------------------
# Figures from a waveform table
# ------------------------------------------------------------------------------

def loop_table(cycles=FIRST_COUNTED_CYCLE + COUNTED_CYCLES):
    """Held states through each sampling phase and other values while integrating, BS valid all cycle."""
    y1, y2, decided = loop_record(steps=cycles - FIRST_COUNTED_CYCLE)
    first = np.zeros(FIRST_COUNTED_CYCLE)
    y1, y2 = np.concatenate([first, y1[:-1]]), np.concatenate([first, y2[:-1]])
    levels = np.concatenate([np.zeros(FIRST_COUNTED_CYCLE, dtype=int), decided]) * VDD
    times, columns = [], {name: [] for name in ("bs", "xmod.y1p", "xmod.y1n", "xmod.y2p", "xmod.y2n")}
    for n in range(cycles):
        for fraction, held in ((0.0, False), (0.1, True), (0.48, True), (0.7, False), (0.99, False)):
            times.append((n + fraction) * PERIOD)
            wrong = 0.3 if not held else 0.0
            columns["bs"].append(levels[n] if fraction > 0 else VDD / 2)
            columns["xmod.y1p"].append(0.9 + 0.5 * (y1[n] + wrong))
            columns["xmod.y1n"].append(0.9 - 0.5 * (y1[n] + wrong))
            columns["xmod.y2p"].append(0.9 + 0.5 * (y2[n] - wrong))
            columns["xmod.y2n"].append(0.9 - 0.5 * (y2[n] - wrong))
    table = {name: np.array(values) for name, values in columns.items()}
    table["time"] = np.array(times)
    return table, decided


def test_dc_figures_read_late_in_the_sampling_phase():
    table, decided = loop_table()
    values = t.dc_figures(table, VDD)
    assert values["ones"] == int(decided.sum())
    for name in ("step_high_fs", "step_low_fs", "gain2_y1", "gain2_bit"):
        assert values[name] == pytest.approx(KNOWN[name], abs=1e-9), name
    assert values["residual1_fs"] < 1e-9


def test_dc_figures_of_a_short_or_incomplete_table_fail():
    table, _ = loop_table(cycles=FIRST_COUNTED_CYCLE + COUNTED_CYCLES - 1)
    with pytest.raises(MeasurementError):
        t.dc_figures(table, VDD)
    table, _ = loop_table()
    del table["xmod.y2n"]
    with pytest.raises(MeasurementError):
        t.dc_figures(table, VDD)


# ------------------------------------------------------------------------------
# ngspice's rusage
# ------------------------------------------------------------------------------

def test_rusage_reads_points_iterations_and_cpu_time(rusage_text):
    values = t.rusage(rusage_text)
    assert values == {"cpu_s": 271.182, "points": 40515, "accepted": 31747, "rejected": 8768, "iterations": 192336}


@pytest.mark.parametrize("old, new", [
    ("Rejected timepoints = 8768\n", ""),
    ("Transient iterations = 192336", "Transient iterations = many"),
    ("Total analysis time (seconds) = 271.182", ""),
    ("Rejected timepoints = 8768", "Rejected timepoints = 8769"),
])
def test_rusage_with_a_missing_or_garbled_line_fails(rusage_text, old, new):
    text = rusage_text
    assert old in text
    with pytest.raises(MeasurementError):
        t.rusage(text.replace(old, new))


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

DC = {"step_high_fs": -0.1232, "step_low_fs": 0.3708, "gain2_y1": 0.4997, "gain2_bit": 0.2496,
      "residual1_fs": 6e-6, "residual2_fs": 8e-6, "hold1": 0.99998, "hold2": 0.9995, "constant2_fs": 1e-4, "ones": 192}


def failed(case, reference, candidate):
    return sorted(name for name, _, _, _, passed in t.compare(case, reference, candidate) if passed is False)


def test_reference_against_itself_passes():
    assert failed("dc+0.5", DC, DC) == []
    assert t.reference_faults("dc+0.5", DC) == []


@pytest.mark.parametrize("name", ["step_high_fs", "step_low_fs"])
def test_step_limit_holds_in_both_directions(name):
    for change, expected in ((2.4e-4, []), (-2.4e-4, []), (2.6e-4, [name]), (-2.6e-4, [name])):
        moved = dict(DC, **{name: DC[name] + change})
        assert failed("dc+0.5", DC, moved) == expected
        assert failed("dc+0.5", moved, DC) == expected


@pytest.mark.parametrize("name", ["gain2_y1", "gain2_bit"])
def test_gain_limit_is_relative_and_holds_in_both_directions(name):
    for ratio, expected in ((1.0045, []), (0.9955, []), (1.0055, [name]), (0.9945, [name])):
        assert failed("dc+0.5", DC, dict(DC, **{name: DC[name] * ratio})) == expected


def test_residual_limit_judges_the_candidate():
    assert failed("dc+0.5", DC, dict(DC, residual1_fs=0.9e-3, residual2_fs=0.9e-3)) == []
    assert failed("dc+0.5", DC, dict(DC, residual1_fs=1.1e-3)) == ["residual1_fs"]
    assert failed("dc+0.5", DC, dict(DC, residual2_fs=1.1e-3)) == ["residual2_fs"]


def test_counts_within_two_in_both_directions():
    for change, expected in ((2, []), (-2, []), (3, ["ones"]), (-3, ["ones"])):
        assert failed("dc-0.5", DC, dict(DC, ones=DC["ones"] + change)) == expected
    counts = {"count_high": 88, "count_low": 40}
    assert failed("testmode", counts, {"count_high": 90, "count_low": 38}) == []
    assert failed("testmode", counts, {"count_high": 85, "count_low": 40}) == ["count_high"]
    assert failed("testmode", {"count_high": 85, "count_low": 43}, counts) == ["count_high", "count_low"]


def test_reference_that_does_not_resolve_the_loop_is_a_fault():
    assert t.reference_faults("dc+0.0", dict(DC, residual2_fs=2.4e-4)) == []
    assert len(t.reference_faults("dc+0.0", dict(DC, residual2_fs=2.6e-4))) == 1
    assert len(t.reference_faults("dc+0.0", dict(DC, residual1_fs=2.6e-4, residual2_fs=2.6e-4))) == 2


def run_values(**figures):
    return dict(figures, cpu_s=1.0, points=10, accepted=8, rejected=2, iterations=40, cycles=288, reused=False,
                folder="f")


def test_report_fails_on_a_failed_row_or_a_failed_run(capsys):
    good = {("tt", "dc+0.5"): (run_values(**DC), run_values(**DC))}
    assert t.report(good, [], ["tt"]) == 0
    assert capsys.readouterr().out.rstrip().endswith("PASS")
    bad = {("tt", "dc+0.5"): (run_values(**DC), run_values(**dict(DC, ones=188)))}
    assert t.report(bad, [], ["tt"]) == 1
    assert "ones" in capsys.readouterr().out.split("FAIL")[-1]
    assert t.report(good, ["tt testmode candidate: ngspice exited with 1"], ["tt"]) == 1


# ------------------------------------------------------------------------------
# Deck edits
# ------------------------------------------------------------------------------

DECK = """* bench
.options reltol=3e-3 chgtol=1e-13 klu
.control
save v(bs)
tran 10n 1u 0 40n
wrdata a.txt v(bs)
.endc
.end
"""


def test_options_change_entries_and_keep_flags():
    text = t.set_options(DECK, {"reltol": "1e-4", "vntol": "1e-6"})
    assert ".options reltol=1e-4 chgtol=1e-13 klu vntol=1e-6" in text.splitlines()


def test_control_sets_ahead_of_tran_and_replaces_the_largest_step():
    lines = t.set_control(DECK, ("xtrtol=7",), "100n").splitlines()
    assert lines[lines.index("tran 10n 1u 0 100n") - 1] == "set xtrtol=7"
    assert t.set_control(DECK) == DECK


def test_rusage_is_added_once_before_endc():
    text = t.with_rusage(DECK)
    lines = text.splitlines()
    assert lines[lines.index(".endc") - 1] == "rusage all"
    assert t.with_rusage(text) == text


@pytest.mark.parametrize("edit", [
    lambda deck: t.set_options(deck.replace(".options", "* options"), {}),
    lambda deck: t.set_options(deck + ".option gmin=1e-12\n", {}),
    lambda deck: t.set_control(deck.replace("tran 10n", "* tran 10n")),
    lambda deck: t.set_control(deck.replace(" 0 40n", ""), max_step="100n"),
    lambda deck: t.with_rusage(deck.replace(".endc", "")),
])
def test_deck_without_its_one_line_fails(edit):
    with pytest.raises(MeasurementError):
        edit(DECK)
