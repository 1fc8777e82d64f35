# ------------------------------------------------------------------------------
# modulator_bench.py    Whole modulator on transistors at one DC input
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from . import COUNTED_CYCLES, FIRST_COUNTED_CYCLE, PERIOD, RESET_RELEASE_CYCLE, MeasurementError
from .bitstream import bits, density, ideal_loop, mean_fs
from .deck import check_single_definitions, defined_cells, drop_cells, expand, link_cosim, run
from .waveform import read_table, sample

ROOT = Path(__file__).resolve().parent.parent
CYCLES = FIRST_COUNTED_CYCLE + COUNTED_CYCLES
VECTORS = ["bs", "xmod.y1p", "xmod.y1n", "xmod.y2p", "xmod.y2n"]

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

* a looser relative tolerance than the default saves a fifth of the time
* points, and the bit decisions do not depend on it
.options reltol=2e-3 klu

.control
save {vectors}
tran 10n {stop}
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
    """Mean error, density and the integrator states of a 304-cycle run."""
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


def main():
    if "SIGNOFF_VIN_FS" not in os.environ:
        print("modulator: sndr_peak_db needs the real-number model, which is not built; no figure", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vin_fs, folder)
        run(text, folder, "modulator")
        values = figures(read_table(folder / "modulator.txt"), vin_fs, vdd)
    except (KeyError, ValueError) as error:
        print(f"modulator: missing or bad setting {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
