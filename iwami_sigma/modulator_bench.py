# ------------------------------------------------------------------------------
# modulator_bench.py    Corner model, its SNDR and the transistor runs
# ------------------------------------------------------------------------------

import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import COUNTED_CYCLES, FIRST_COUNTED_CYCLE, PERIOD, RESET_RELEASE_CYCLE, MeasurementError, characterise, model
from .bitstream import bits, density, ideal_loop, mean_fs
from .deck import check_single_definitions, defined_cells, drop_cells, expand, link_cosim, run
from .spectrum import SPREAD, averaged_bitstream_sndr, peak
from .testmode import CYCLES as TEST_CYCLES, LENGTH, WINDOWS
from .waveform import read_table, sample

ROOT = Path(__file__).resolve().parent.parent
CYCLES = FIRST_COUNTED_CYCLE + COUNTED_CYCLES
VECTORS = ["bs", "xmod.y1p", "xmod.y1n", "xmod.y2p", "xmod.y2n"]

# SNDR sweep of the model: the tone lies below 6.6 kHz, so that its third
# harmonic falls in the 20 kHz band. One record's SNDR moves by tenths of a
# decibel with its noise seed, so each amplitude averages the powers of
# eight seeds, and the peak is read from that curve.
AMPLITUDES_DBFS = (-20, -15, -10, -8, -6, -5, -4, -3.5, -3, -2.5, -2, -1.5, -1)
TONE_HZ = 4.9e3
RECORD_CYCLES = 2 ** 17
SEEDS = tuple(range(1, 9))

CONTROL = """
* ------------------------------------------------------------------------------
* DC input
* ------------------------------------------------------------------------------

.param vin_fs = {vin_fs}
BINP INPS 0 V = v(SUP)*(0.5 + 0.5*vin_fs/vdd)
BINN INNS 0 V = v(SUP)*(0.5 - 0.5*vin_fs/vdd)
RINP INPS INP 200
RINN INNS INN 200
VTEST TEST 0 0

* Tolerances of the whole-circuit transients but the settling and stress
* benches: a charge tolerance of 0.1 fC (the default is 0.01 fC), 100 pA,
* 10 uV and a relative tolerance of 3e-3, with time steps of at most 40 ns,
* took 48% of the Newton iterations of reltol 2e-3 with the other defaults
* and 10 ns steps. Over 48 cycles at tt and +0.5 FS the bits were the same,
* and y1 and y2 within 0.7 mV of a run at reltol 5e-4 with the defaults.
.options reltol=3e-3 chgtol=1e-13 abstol=1e-10 vntol=1e-5 klu

.control
save {vectors}
tran 10n {stop} 0 40n
set wr_singlescale
set wr_vecnames
wrdata modulator.txt {vectors}
rusage all
.endc
.end
"""


def deck(header, netlist, vin_fs, folder):
    """The whole-modulator deck, with every cell that the netlist defines taken from it alone."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no such netlist")
    listed = defined_cells(netlist.read_text(errors="replace"))
    if not listed:
        raise MeasurementError(f"{netlist} defines no subcircuit")
    body = drop_cells(expand(ROOT / "benches" / "whole_circuit.inc", ROOT), listed)
    check_single_definitions(netlist.read_text(errors="replace") + body)
    text = f"* Iwami-Sigma whole modulator at {vin_fs:+.3f} FS\n.include {header}\n.include {netlist}\n{body}"
    text += CONTROL.format(vin_fs=vin_fs, vectors=" ".join(f"v({name})" for name in VECTORS), stop=f"{CYCLES * PERIOD:.6e}")
    return link_cosim(text, folder)


def figures(table, vin_fs, vdd):
    """Mean error, density and the integrator states of a whole-modulator run."""
    counted = bits(table, FIRST_COUNTED_CYCLE, COUNTED_CYCLES, vdd)
    # states are read late in the sampling phase, where both integrators hold
    held = (np.arange(FIRST_COUNTED_CYCLE, CYCLES) + 0.45) * PERIOD
    y1 = sample(table, "xmod.y1p", held) - sample(table, "xmod.y1n", held)
    y2 = sample(table, "xmod.y2p", held) - sample(table, "xmod.y2n", held)
    # the ideal loop starts from the cleared states when RST_N rises
    settle = FIRST_COUNTED_CYCLE - RESET_RELEASE_CYCLE
    ideal_bits, ideal_y1, ideal_y2 = (values[settle:] for values in ideal_loop(vin_fs, settle + COUNTED_CYCLES))
    return {
        "mean_error_fs": abs(mean_fs(counted) - vin_fs),
        "mean_signed_error_fs": mean_fs(counted) - vin_fs,
        "ones_density": density(counted),
        "y1_first_fs": y1[0],
        "y2_first_fs": y2[0],
        "y1_mean_fs": float(y1.mean()),
        "y1_peak_fs": float(np.abs(y1).max()),
        "y2_peak_fs": float(np.abs(y2).max()),
        "ideal_mean_error_fs": abs(mean_fs(ideal_bits) - vin_fs),
        "ideal_y1_mean_fs": float(ideal_y1.mean()),
        "ideal_y1_peak_fs": float(np.abs(ideal_y1).max()),
        "ideal_y2_peak_fs": float(np.abs(ideal_y2).max()),
    }


def sweep(folder, settings):
    """Seed-averaged SNDR of the model at each amplitude, and the peak over them, from one model run."""
    records = [(10 ** (amplitude / 20), seed) for amplitude in AMPLITUDES_DBFS for seed in SEEDS]
    run_settings = dict(settings, cycles=RECORD_CYCLES, release=2, frequency_hz=TONE_HZ)
    streams = model.run_records(folder, "model_sweep", run_settings, records)
    results = []
    for index, amplitude in enumerate(AMPLITUDES_DBFS):
        rows = streams[index * len(SEEDS):(index + 1) * len(SEEDS)]
        results.append((amplitude, averaged_bitstream_sndr(rows, TONE_HZ)))

    lines = [",".join(["amplitude_dbfs", "sndr_db", "hd3_dbc", *SPREAD])]
    for amplitude, values in results:
        hd3 = "" if values["hd3_dbc"] is None else f"{values['hd3_dbc']:.3f}"
        spread = [f"{values[name]:.3f}" for name in SPREAD]
        lines.append(",".join([f"{amplitude:g}", f"{values['sndr_db']:.3f}", hd3, *spread]))
    (Path(folder) / "sweep.csv").write_text("\n".join(lines) + "\n")
    return peak(results)


def test_counts(folder, settings):
    """Ones of the model in the sequencer's two counted windows."""
    stream = model.run(folder, "model_test", dict(settings, cycles=TEST_CYCLES, release=RESET_RELEASE_CYCLE, test=1))
    return {f"model_{name}": int(stream[first:first + LENGTH].sum()) for name, first in WINDOWS.items()}


def model_density(folder, settings, vin_fs):
    """Ones density of the model over the transistor run's counted cycles."""
    stream = model.run(folder, "model_dc", dict(settings, cycles=CYCLES, release=RESET_RELEASE_CYCLE, dc=vin_fs))
    return density(stream[FIRST_COUNTED_CYCLE:CYCLES])


def cpu_seconds():
    """CPU time of this process and of the simulations that it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        vin_fs = float(os.environ["SIGNOFF_VIN_FS"]) if "SIGNOFF_VIN_FS" in os.environ else None

        # a DC run's model needs the first integrator's steps at its own input alone
        start = cpu_seconds()
        settings, values = characterise.corner(header, netlist, folder, vdd, temp, dc=vin_fs)
        (folder / "model_settings.json").write_text(json.dumps(settings, indent=1, default=float) + "\n")
        if vin_fs is None:
            values.update(sweep(folder, settings))
            values.update(test_counts(folder, settings))
            values["characterisation_cpu_s"] = cpu_seconds() - start
        else:
            values["model_ones_density"] = model_density(folder, settings, vin_fs)
            values["characterisation_cpu_s"] = cpu_seconds() - start
            text = deck(header, netlist, vin_fs, folder)
            run(text, folder, "modulator")
            values.update(figures(read_table(folder / "modulator.txt"), vin_fs, vdd))
            values["density_diff"] = abs(values["model_ones_density"] - values["ones_density"])
    except (KeyError, ValueError) as error:
        print(f"modulator: missing or bad setting {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if value is not None:
            print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
