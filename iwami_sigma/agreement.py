# ------------------------------------------------------------------------------
# agreement.py    Characterised steps against a whole-circuit run
# ------------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import MeasurementError, characterise
from .deck import run, run_inputs, use_spiceinit
from .modulator_bench import deck
from .tolerance import dc_figures
from .waveform import read_table

INPUTS = (-0.5, 0.5)
LIMIT_FS = 2.5e-4
BITS = (("high", 1, "step_high_fs"), ("low", -1, "step_low_fs"))


def characterised_step(settings, name, x):
    """The model's first-integrator step for one bit at input x."""
    try:
        return sum(float(settings[f"{name}{power}"]) * x ** power for power in range(4))
    except KeyError as error:
        raise MeasurementError(f"the model settings have no {error}") from None


def compare(label, settings, identified, x, limit=LIMIT_FS):
    """Rows of the characterised and identified step of each bit at x, and the failures."""
    rows, failures = [], []
    for name, _, key in BITS:
        if key not in identified:
            raise MeasurementError(f"the whole-circuit figures have no {key}")
        ours, theirs = characterised_step(settings, name, x), float(identified[key])
        difference = ours - theirs
        rows.append((label, x, name, ours, theirs, difference))
        if not abs(difference) <= limit:
            failures.append(f"{label} step for v = {name} at {x:+.1f} FS is {difference:+.2e} FS off the "
                            f"whole-circuit run's, beyond {limit:.1e} FS")
    return rows, failures


def whole_circuit(header, netlist, vdd, vin_fs, out):
    folder = out / f"whole_{vin_fs:+.1f}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "modulator.txt").unlink(missing_ok=True)
    run(deck(str(header), str(netlist), vin_fs, folder), folder, "modulator")
    return dc_figures(read_table(folder / "modulator.txt"), vdd)


def characterised(header, netlist, vdd, temp, dc, out):
    folder = out / ("full" if dc is None else f"dc_{dc:+.1f}")
    folder.mkdir(parents=True, exist_ok=True)
    settings, _ = characterise.corner(str(header), str(netlist), folder, vdd, temp, dc=dc)
    return settings


def main(argv=None):
    parser = argparse.ArgumentParser(description="First-integrator steps of the corner characterisation against "
                                                 "those that whole-circuit runs identify.")
    parser.add_argument("--run", required=True, help="modulator sign-off run folder with header.spice and cells.spice")
    parser.add_argument("--out", default="build/agreement")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, one ngspice thread each")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    try:
        header, netlist, vdd = run_inputs(arguments.run)
        text = header.read_text(errors="replace")
        temps = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".temp")]
        if len(temps) != 1:
            raise MeasurementError(f"{header} sets the temperature {len(temps)} times, not once")
        temp = float(temps[0])
    except (MeasurementError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    # ngspice settings
    use_spiceinit(out)

    # characterisations and whole-circuit runs, side by side
    with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        full = pool.submit(characterised, header, netlist, vdd, temp, None, out)
        single = {x: pool.submit(characterised, header, netlist, vdd, temp, x, out) for x in INPUTS}
        runs = {x: pool.submit(whole_circuit, header, netlist, vdd, x, out) for x in INPUTS}
    rows, failures = [], []
    try:
        for x in INPUTS:
            identified = runs[x].result()
            for label, settings in (("full", full.result()), ("dc", single[x].result())):
                found, missed = compare(label, settings, identified, x)
                rows += found
                failures += missed
    except MeasurementError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"{'characterisation':<18}{'input':>8}{'bit':>6}{'characterised':>15}{'whole circuit':>15}{'difference':>13}")
    for label, x, name, ours, theirs, difference in rows:
        print(f"{label:<18}{x:>+8.1f}{name:>6}{ours:>15.6f}{theirs:>15.6f}{difference:>+13.2e}")
    for failure in failures:
        print(f"FAIL: {failure}")
    print("FAIL" if failures else f"PASS: every step within {LIMIT_FS:.1e} FS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
