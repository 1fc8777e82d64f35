# ------------------------------------------------------------------------------
# linearity.py    Model SNDR over amplitude and tone frequency
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, model
from .modulator_bench import SEEDS
from .spectrum import SPREAD, averaged_bitstream_sndr, peak

AMPLITUDES_DBFS = np.linspace(-40.0, 0.0, 32)
TONES_HZ = (1.1e3, 2.3e3, 3.9e3, 4.9e3, 6.1e3)
RECORD_CYCLES = 2 ** 17


def settings_of(path):
    """Model settings that a modulator run wrote, or the ideal loop's for none."""
    return {} if path is None else model.read_settings(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Seed-averaged SNDR of the model at 32 amplitudes and several tones.")
    parser.add_argument("--settings", help="model_settings.json of a modulator run (default: ideal loop)")
    parser.add_argument("--out", default="build/linearity")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        settings = settings_of(arguments.settings)
        lines = [",".join(["tone_hz", "amplitude_dbfs", "sndr_db", "hd3_dbc", *SPREAD])]
        print(f"{'tone kHz':>9} {'peak dB':>8} {'at dBFS':>8} {'seeds dB':>13} {'worst HD3 dBc':>14} {'at dBFS':>8}")
        for tone in TONES_HZ:
            records = [(10 ** (amplitude / 20), seed) for amplitude in AMPLITUDES_DBFS for seed in SEEDS]
            run = dict(settings, cycles=RECORD_CYCLES, release=2, frequency_hz=tone)
            streams = model.run_records(folder, "linearity", run, records)
            results = []
            for index, amplitude in enumerate(AMPLITUDES_DBFS):
                values = averaged_bitstream_sndr(streams[index * len(SEEDS):(index + 1) * len(SEEDS)], tone)
                results.append((float(amplitude), values))
                hd3 = "" if values["hd3_dbc"] is None else f"{values['hd3_dbc']:.2f}"
                spread = [f"{values[name]:.2f}" for name in SPREAD]
                lines.append(",".join([f"{tone:g}", f"{amplitude:.2f}", f"{values['sndr_db']:.2f}", hd3, *spread]))
            best = peak(results)
            seeds = f"{best['sndr_peak_seed_min_db']:.2f}-{best['sndr_peak_seed_max_db']:.2f}"
            worst = "-" if best["hd3_worst_dbc"] is None else f"{best['hd3_worst_dbc']:.1f}"
            where = "-" if best["hd3_worst_amplitude_dbfs"] is None else f"{best['hd3_worst_amplitude_dbfs']:.1f}"
            print(f"{tone / 1e3:9.1f} {best['sndr_peak_db']:8.2f} {best['sndr_peak_amplitude_dbfs']:8.1f} {seeds:>13} "
                  f"{worst:>14} {where:>8}")
        (folder / "linearity.csv").write_text("\n".join(lines) + "\n")
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
