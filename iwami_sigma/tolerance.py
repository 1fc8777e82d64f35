# ------------------------------------------------------------------------------
# tolerance.py    Whole-circuit simulator settings judged by the loop
# ------------------------------------------------------------------------------

import argparse
import hashlib
import json
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import COUNTED_CYCLES, FIRST_COUNTED_CYCLE, MeasurementError
from .bitstream import bits
from .characterise import assemble, states
from .deck import header_value, link_cosim, run, rusage, use_spiceinit
from .modulator_bench import CYCLES, deck as modulator_deck
from .testmode import CYCLES as TEST_CYCLES, LENGTH, WINDOWS
from .waveform import read_table

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "build" / "rtl" / "test_sequencer.vvp"

CORNERS = ("tt", "ss_cold")
INPUTS = (-0.5, 0.0, 0.5)
CASES = tuple(f"dc{vin_fs:+.1f}" for vin_fs in INPUTS) + ("testmode",)

# Tight setting that every candidate is held to
REFERENCE = {"reltol": "1e-4", "chgtol": "1e-14", "abstol": "1e-12", "vntol": "1e-6", "trtol": "1"}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

STEP_FS            = 2.5e-4
GAIN_RELATIVE      = 5e-3
RESIDUAL_FS        = 1e-3
COUNT              = 2
REFERENCE_RESIDUAL = 2.5e-4
MIN_STEPS          = 16
MIN_EACH_BIT       = 3



# ------------------------------------------------------------------------------
# Loop fit
# ------------------------------------------------------------------------------

def solve(matrix, target, label):
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError(f"the record cannot separate the terms of the {label}")
    residual = target - matrix @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def fit_loop(y1, y2, decided):
    """Steps, holds and gains of both integrators from one DC record.

    y1[n] and y2[n] are the states held before cycle n integrates, and
    decided[n] the bit (0 or 1) that cycle n feeds back, so the record holds
    one more state than bits. At a fixed input the first integrator takes
    one step for each bit: y1[n+1] - y1[n] = s_high [v=+1] + s_low [v=-1]
    + (hold1 - 1) y1[n]. The second takes
    y2[n+1] - y2[n] = a y1[n] - b v[n] + (hold2 - 1) y2[n] + c."""
    y1, y2 = (np.asarray(values, dtype=float) for values in (y1, y2))
    decided = np.asarray(decided)
    if y1.ndim != 1 or y1.shape != y2.shape or decided.shape != (len(y1) - 1,):
        raise MeasurementError("a loop record needs one more state of each integrator than bits")
    if len(decided) < MIN_STEPS:
        raise MeasurementError(f"a loop record needs at least {MIN_STEPS} steps, not {len(decided)}")
    if not np.all(np.isfinite(np.concatenate([y1, y2]))):
        raise MeasurementError("a state of the loop record is not finite")
    if not np.all((decided == 0) | (decided == 1)):
        raise MeasurementError("bits of the loop record must be 0 or 1")
    ones = int(decided.sum())
    if min(ones, len(decided) - ones) < MIN_EACH_BIT:
        raise MeasurementError(f"the record holds {ones} ones in {len(decided)} bits, too few of one kind")

    high = decided == 1
    bit = np.where(high, 1.0, -1.0)
    first, first_rms = solve(np.column_stack([high, ~high, y1[:-1]]).astype(float), np.diff(y1),
                             "first integrator")
    second, second_rms = solve(np.column_stack([y1[:-1], -bit, y2[:-1], np.ones_like(bit)]), np.diff(y2),
                               "second integrator")
    return {
        "step_high_fs": float(first[0]),
        "step_low_fs": float(first[1]),
        "hold1": 1.0 + float(first[2]),
        "residual1_fs": first_rms,
        "gain2_y1": float(second[0]),
        "gain2_bit": float(second[1]),
        "hold2": 1.0 + float(second[2]),
        "constant2_fs": float(second[3]),
        "residual2_fs": second_rms,
    }


def dc_figures(table, vdd):
    """Ones over the counted cycles and the loop fit over the same cycles."""
    counted = bits(table, FIRST_COUNTED_CYCLE, COUNTED_CYCLES, vdd)
    y1 = states(table, "xmod.y1p", FIRST_COUNTED_CYCLE, COUNTED_CYCLES) - \
        states(table, "xmod.y1n", FIRST_COUNTED_CYCLE, COUNTED_CYCLES)
    y2 = states(table, "xmod.y2p", FIRST_COUNTED_CYCLE, COUNTED_CYCLES) - \
        states(table, "xmod.y2n", FIRST_COUNTED_CYCLE, COUNTED_CYCLES)
    values = fit_loop(y1, y2, counted[:-1])
    values["ones"] = int(counted.sum())
    return values


def testmode_figures(table, vdd):
    return {name: int(bits(table, first, LENGTH, vdd).sum()) for name, first in WINDOWS.items()}




# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------

def compare(case, reference, candidate):
    """Rows (figure, reference, candidate, limit, passed) of one case."""
    rows = []
    if case == "testmode":
        for name in WINDOWS:
            rows.append((name, reference[name], candidate[name], f"within {COUNT}",
                         abs(candidate[name] - reference[name]) <= COUNT))
        return rows
    for name in ("step_high_fs", "step_low_fs"):
        rows.append((name, reference[name], candidate[name], f"within {STEP_FS:g}",
                     abs(candidate[name] - reference[name]) <= STEP_FS))
    for name in ("gain2_y1", "gain2_bit"):
        rows.append((name, reference[name], candidate[name], f"within {GAIN_RELATIVE:.1%}",
                     abs(candidate[name] / reference[name] - 1) <= GAIN_RELATIVE))
    for name in ("residual1_fs", "residual2_fs"):
        rows.append((name, reference[name], candidate[name], f"at most {RESIDUAL_FS:g}",
                     candidate[name] <= RESIDUAL_FS))
    for name in ("hold1", "hold2", "constant2_fs"):
        rows.append((name, reference[name], candidate[name], "shown", None))
    rows.append(("ones", reference["ones"], candidate["ones"], f"within {COUNT}",
                 abs(candidate["ones"] - reference["ones"]) <= COUNT))
    return rows


def reference_faults(case, reference):
    """The reference must resolve the loop, or the alignment of bits and states is wrong."""
    if case == "testmode":
        return []
    return [f"reference {name} is {reference[name]:.3g} FS, above {REFERENCE_RESIDUAL:g}"
            for name in ("residual1_fs", "residual2_fs") if reference[name] > REFERENCE_RESIDUAL]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def set_options(text, changes):
    """The deck with entries of its one .options line changed or added."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if re.match(r"\s*\.options?\b", line, re.I)]
    if len(hits) != 1:
        raise MeasurementError(f"the deck has {len(hits)} .options lines, not one")
    words = lines[hits[0]].split()
    entries = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        entries[name.lower()] = value
    for name, value in changes.items():
        entries[name.lower()] = value
    lines[hits[0]] = " ".join([words[0]] + [f"{name}={value}" if value else name for name, value in entries.items()])
    return "\n".join(lines) + "\n"


def set_control(text, sets=(), max_step=None):
    """The deck with 'set' lines ahead of its one tran command, and its largest step replaced."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if re.match(r"\s*tran\s", line, re.I)]
    if len(hits) != 1:
        raise MeasurementError(f"the deck has {len(hits)} tran commands, not one")
    if max_step:
        words = lines[hits[0]].split()
        if len(words) != 5:
            raise MeasurementError(f"'{lines[hits[0]]}' does not give a largest step")
        lines[hits[0]] = " ".join(words[:4] + [max_step])
    lines[hits[0]:hits[0]] = [f"set {entry}" for entry in sets]
    return "\n".join(lines) + "\n"


def with_rusage(text):
    """The deck with 'rusage all' as the last command of its control block."""
    if re.search(r"(?im)^\s*rusage\s+all\s*$", text):
        return text
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(hits) != 1:
        raise MeasurementError(f"the deck has {len(hits)} .endc lines, not one")
    lines.insert(hits[0], "rusage all")
    return "\n".join(lines) + "\n"


def case_deck(case, header, netlist, folder, setting):
    if case == "testmode":
        text = link_cosim(assemble("testmode.sp", header, netlist, {}), folder)
    else:
        text = modulator_deck(header, netlist, float(case[2:]), folder)
    text = set_options(with_rusage(text), setting.get("options", {}))
    return set_control(text, setting.get("sets", ()), setting.get("max_step"))


def fingerprint(text, header, netlist):
    digest = hashlib.sha256(text.encode())
    for path in (header, netlist, SEQUENCER):
        digest.update(Path(path).read_bytes() if Path(path).is_file() else b"missing")
    return digest.hexdigest()


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_folder(corner, runs):
    """The sign-off run folder of the corner that holds header.spice and cells.spice."""
    found = sorted(Path(runs).glob(f"**/{corner}_vin_fs_*/header.spice")) + sorted(Path(runs).glob(f"**/{corner}/header.spice"))
    folders = [path.parent for path in found if (path.parent / "cells.spice").is_file()]
    if len(folders) != 1:
        raise MeasurementError(f"{len(folders)} run folders of {corner} with header.spice and cells.spice under {runs}")
    return folders[0].resolve()


def figures_of(case, folder, vdd):
    table = read_table(folder / ("testmode.txt" if case == "testmode" else "modulator.txt"))
    values = testmode_figures(table, vdd) if case == "testmode" else dc_figures(table, vdd)
    values.update(rusage((folder / "run.log").read_text(errors="replace")))
    values["cycles"] = TEST_CYCLES if case == "testmode" else CYCLES
    return values


def run_case(corner, case, kind, setting, source, out, keep=False):
    """Figures of one run. A finished reference run is kept under the hash of its deck and inputs, and
    a candidate run of the same deck is taken again only when asked."""
    header, netlist = source / "header.spice", source / "cells.spice"
    vdd = header_value(header.read_text(errors="replace"), "vdd")
    # one staging folder per process, since two settings may be judged at once
    staging = out / "staging" / f"{kind}_{corner}_{case}_{os.getpid()}"
    staging.mkdir(parents=True, exist_ok=True)
    key = fingerprint(case_deck(case, header, netlist, staging, setting), header, netlist)
    shutil.rmtree(staging)

    folder = out / kind / key[:20]
    stamp = folder / "key"
    reused = (kind == "reference" or keep) and stamp.is_file() and stamp.read_text().strip() == key
    if not reused:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        run(case_deck(case, header, netlist, folder, setting), folder, "run")
        stamp.write_text(key + "\n")
    values = figures_of(case, folder, vdd)
    (folder / "figures.json").write_text(json.dumps({"corner": corner, "case": case, "figures": values}, indent=1) + "\n")
    return dict(values, reused=reused, folder=str(folder))


def candidate_setting(arguments):
    options = {}
    for entry in arguments.option:
        name, equals, value = entry.partition("=")
        if not name or not equals:
            raise SystemExit(f"tolerance: --option {entry} is not NAME=VALUE")
        options[name] = value
    return {"options": options, "sets": tuple(arguments.set), "max_step": arguments.max_step}


def describe(setting):
    words = [f"{name}={value}" for name, value in setting["options"].items()]
    words += [f"set {entry}" for entry in setting["sets"]]
    if setting["max_step"]:
        words.append(f"steps of at most {setting['max_step']}")
    return ", ".join(words) or "committed"


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def value_text(value):
    if isinstance(value, (int, np.integer)):
        return f"{value:d}"
    return f"{value:.6g}"


def report(results, failures, corners):
    print(f"{'corner':<8}{'case':<10}{'figure':<14}{'reference':>14}{'candidate':>14}{'difference':>13}"
          f"  {'limit':<16}status")
    verdict = []
    for corner in corners:
        for case in CASES:
            pair = results.get((corner, case))
            if not pair:
                continue
            reference, candidate = pair
            for fault in reference_faults(case, reference):
                verdict.append(f"{corner} {case}: {fault}")
            for name, old, new, limit, passed in compare(case, reference, candidate):
                status = "" if passed is None else ("pass" if passed else "FAIL")
                print(f"{corner:<8}{case:<10}{name:<14}{value_text(old):>14}{value_text(new):>14}"
                      f"{value_text(new - old):>13}  {limit:<16}{status}")
                if passed is False:
                    verdict.append(f"{corner} {case}: {name} {value_text(new)} against {value_text(old)}, "
                                   f"limit {limit}")

    print()
    print(f"{'corner':<8}{'case':<10}{'setting':<11}{'CPU s':>9}{'points':>9}{'accepted':>10}{'rejected':>10}"
          f"{'iterations':>12}{'CPU s/cyc':>11}{'iter/cyc':>10}{'rej/cyc':>9}  folder")
    for corner in corners:
        for case in CASES:
            for kind, values in zip(("reference", "candidate"), results.get((corner, case), ())):
                cycles = values["cycles"]
                kept = " (kept)" if values["reused"] else ""
                print(f"{corner:<8}{case:<10}{kind:<11}{values['cpu_s']:>9.1f}{values['points']:>9.0f}"
                      f"{values['accepted']:>10.0f}{values['rejected']:>10.0f}{values['iterations']:>12.0f}"
                      f"{values['cpu_s'] / cycles:>11.3f}{values['iterations'] / cycles:>10.1f}"
                      f"{values['rejected'] / cycles:>9.1f}  {values['folder']}{kept}")

    verdict += failures
    print()
    if verdict:
        print("FAIL")
        for reason in verdict:
            print(f"  {reason}")
        return 1
    print("PASS")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a whole-circuit simulator setting by the steps, gains and "
                                                 "counts that its runs identify, against a tight reference.")
    parser.add_argument("--runs", default="build/tolerance_runs",
                        help="folder holding a modulator sign-off run folder of each corner")
    parser.add_argument("--out", default="build/tolerance")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--option", action="append", default=[], help="NAME=VALUE on the .options line")
    parser.add_argument("--set", action="append", default=[], help="NAME=VALUE of a 'set' ahead of tran")
    parser.add_argument("--max-step", help="largest time step of tran, for example 100n")
    parser.add_argument("--jobs", type=int, default=4, help="runs at once, one ngspice thread each")
    parser.add_argument("--keep", action="store_true", help="take finished candidate runs of the same decks again")
    arguments = parser.parse_args(argv)
    corners = [corner for corner in arguments.corner.split(",") if corner]
    out = Path(arguments.out).resolve()
    candidate = candidate_setting(arguments)
    reference = {"options": REFERENCE, "sets": (), "max_step": None}
    print(f"candidate: {describe(candidate)}")
    print(f"reference: {describe(reference)}")

    # ngspice settings
    use_spiceinit(out)

    failures = []
    sources = {}
    for corner in corners:
        try:
            sources[corner] = run_folder(corner, arguments.runs)
        except MeasurementError as error:
            failures.append(f"{corner}: {error}")
    settings = {"reference": reference, "candidate": candidate}
    jobs = [(corner, case, kind) for kind in settings for corner in sources for case in CASES]

    # references first, since they take longest
    with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        futures = {(corner, case, kind): pool.submit(run_case, corner, case, kind, settings[kind], sources[corner], out,
                                                            arguments.keep)
                   for corner, case, kind in jobs}
    done = {}
    for (corner, case, kind), future in futures.items():
        try:
            done[(corner, case, kind)] = future.result()
        except (MeasurementError, OSError, ValueError) as error:
            failures.append(f"{corner} {case} {kind}: {error}")
    results = {(corner, case): (done[(corner, case, "reference")], done[(corner, case, "candidate")])
               for corner in corners for case in CASES
               if (corner, case, "reference") in done and (corner, case, "candidate") in done}
    return report(results, failures, corners)


if __name__ == "__main__":
    sys.exit(main())
