# ------------------------------------------------------------------------------
# linearity.py    Model SNDR over amplitude and tone frequency
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, model
from .spectrum import bitstream_sndr, peak

AMPLITUDES_DBFS = np.linspace(-40.0, 0.0, 32)
TONES_HZ = (1.1e3, 2.3e3, 3.9e3, 4.9e3, 6.1e3)
RECORD_CYCLES = 2 ** 17


def settings_of(path):
    """Model settings that a modulator run wrote, or the ideal loop's for none."""
    return {} if path is None else model.read_settings(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the model at 32 amplitudes and several tones.")
    parser.add_argument("--settings", help="model_settings.json of a modulator run (default: ideal loop)")
    parser.add_argument("--out", default="build/linearity")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        settings = settings_of(arguments.settings)
        lines = ["tone_hz,amplitude_dbfs,sndr_db,hd3_dbc"]
        print(f"{'tone kHz':>9} {'peak dB':>8} {'at dBFS':>8} {'worst HD3 dBc':>14} {'at dBFS':>8}")
        for tone in TONES_HZ:
            results = []
            for amplitude in AMPLITUDES_DBFS:
                run = dict(settings, cycles=RECORD_CYCLES, release=2, amplitude=10 ** (amplitude / 20), frequency_hz=tone)
                values = bitstream_sndr(model.run(folder, "linearity", run), tone)
                results.append((float(amplitude), values))
                hd3 = "" if values["hd3_dbc"] is None else f"{values['hd3_dbc']:.2f}"
                lines.append(f"{tone:g},{amplitude:.2f},{values['sndr_db']:.2f},{hd3}")
            best = peak(results)
            worst = "-" if best["hd3_worst_dbc"] is None else f"{best['hd3_worst_dbc']:.1f}"
            where = "-" if best["hd3_worst_amplitude_dbfs"] is None else f"{best['hd3_worst_amplitude_dbfs']:.1f}"
            print(f"{tone / 1e3:9.1f} {best['sndr_peak_db']:8.2f} {best['sndr_peak_amplitude_dbfs']:8.1f} {worst:>14} {where:>8}")
        (folder / "linearity.csv").write_text("\n".join(lines) + "\n")
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
