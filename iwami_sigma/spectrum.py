# ------------------------------------------------------------------------------
# spectrum.py    Sinc3 decimation and in-band SNDR of the bitstream
# ------------------------------------------------------------------------------

import numpy as np
from scipy.signal.windows import blackmanharris

from . import PERIOD, MeasurementError

CLOCK = 1 / PERIOD
RATIO = 16
RATE = CLOCK / RATIO
BAND = (20.0, 20e3)
LOBE = 4
MINIMUM_SAMPLES = 1024
EMPTY_BAND = 1e-20
SPREAD = ("sndr_seed_min_db", "sndr_seed_max_db", "sndr_seed_std_db")


def sinc3(ratio=RATIO):
    """Taps of three cascaded moving sums of the given length, with a DC gain of 1."""
    box = np.ones(ratio) / ratio
    return np.convolve(np.convolve(box, box), box)


def decimate(values, ratio=RATIO, binary=True):
    """Sinc3 output at every ratio-th cycle, in FS.

    Bits (0 or 1) stand for -1 FS and +1 FS. With binary=False the values are
    taken as levels in FS."""
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("no samples to decimate")
    if binary:
        if not np.all((values == 0) | (values == 1)):
            raise MeasurementError("bits must be 0 or 1")
        levels = 2.0 * values - 1.0
    else:
        levels = values.astype(float)
        if not np.all(np.isfinite(levels)):
            raise MeasurementError("levels must be finite")
    taps = sinc3(ratio)
    if levels.size < taps.size + ratio:
        raise MeasurementError(f"{levels.size} samples are too few for a sinc3 of length {ratio}")

    # Only outputs whose taps lie wholly on the record are kept. This drops the
    # first three outputs, which still hold the filter's start-up from zero.
    windows = np.lib.stride_tricks.sliding_window_view(levels, taps.size)[::ratio]
    return windows @ taps[::-1]


def power_spectrum(samples):
    """One-sided power per bin in FS^2, with the Blackman-Harris window's noise bandwidth taken out.

    Dividing by N times the sum of the squared window scales the bins so that
    a sine's main lobe sums to its power and white noise sums to its variance.
    A 2-D array is taken as one record a row."""
    size = samples.shape[-1]
    window = blackmanharris(size, sym=False)
    power = np.abs(np.fft.rfft(samples * window, axis=-1)) ** 2 / (size * np.sum(window ** 2))
    power[..., 1:] *= 2
    if size % 2 == 0:
        power[..., -1] /= 2
    return power


def checked(records, rate, band):
    """Records as a 2-D array of finite FS values, one a row, long enough for the band."""
    try:
        records = np.asarray(records, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("records are not rows of numbers of one length") from None
    if records.ndim != 2 or records.shape[0] == 0:
        raise MeasurementError(f"records of shape {records.shape} are not rows of samples")
    if records.shape[1] < MINIMUM_SAMPLES:
        raise MeasurementError(f"{records.shape[1]} samples are too few, at least {MINIMUM_SAMPLES} are needed")
    if not np.all(np.isfinite(records)):
        raise MeasurementError("samples must be finite")
    if not rate > 2 * band[1]:
        raise MeasurementError(f"rate of {rate:g} Hz does not hold the band up to {band[1]:g} Hz")
    return records


def band_figures(power, size, rate, tone_hz, band):
    """SNDR, tone and third harmonic of one power spectrum of a record of the given length."""
    step = rate / size
    bins = np.arange(power.size)
    low = max(int(np.ceil(band[0] / step)), LOBE + 1)
    high = int(np.floor(band[1] / step))
    inband = (bins >= low) & (bins <= high)

    # tone
    if tone_hz is None:
        center = low + int(np.argmax(power[low:high + 1]))
    elif np.isfinite(tone_hz):
        center = int(round(tone_hz / step))
    else:
        raise MeasurementError(f"tone frequency {tone_hz} is not a number")
    if center - LOBE < low or center + LOBE > high:
        raise MeasurementError(f"tone at {center * step:.1f} Hz is too close to the band edge")
    tone = np.abs(bins - center) <= LOBE
    signal = power[tone].sum()

    # noise and distortion
    rest = power[inband & ~tone].sum()
    if signal + rest < EMPTY_BAND:
        raise MeasurementError("the band holds no signal")
    if rest == 0:
        raise MeasurementError("the band holds no noise, so no SNDR can be given")
    frequency = float(np.sum(bins[tone] * power[tone]) / signal * step)

    # third harmonic
    third = int(round(3 * frequency / step))
    hd3_dbc = None
    if third + LOBE <= high:
        harmonic = power[np.abs(bins - third) <= LOBE].sum()
        hd3_dbc = 10 * np.log10(max(harmonic, 1e-30) / signal)

    return {
        "sndr_db": float(10 * np.log10(signal / rest)),
        "tone_hz": frequency,
        "amplitude_dbfs": float(10 * np.log10(2 * signal)),
        "hd3_dbc": None if hd3_dbc is None else float(hd3_dbc),
    }


def sndr(samples, rate=RATE, tone_hz=None, band=BAND):
    """SNDR, tone and third harmonic of a record in FS.

    The tone is the main lobe around the given frequency, else around the
    largest in-band peak. Noise and distortion are every other bin in the band
    outside the DC lobe. The hd3_dbc figure is None when the third harmonic's
    lobe does not lie wholly in the band."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasurementError(f"a record of shape {samples.shape} is not one row of samples")
    samples = checked(samples[np.newaxis], rate, band)[0]
    return band_figures(power_spectrum(samples), samples.size, rate, tone_hz, band)


def averaged_sndr(records, rate=RATE, tone_hz=None, band=BAND):
    """SNDR figures of records of one input that differ only in their noise, one record a row.

    Signal, harmonic and noise-and-distortion powers are each averaged over
    the records before their ratios are taken, so the SNDR is 10 log10 of the
    mean signal power over the mean noise-and-distortion power. Each record's
    own SNDR gives the spread (sample standard deviation)."""
    records = checked(records, rate, band)
    if records.shape[0] < 2:
        raise MeasurementError(f"{records.shape[0]} record gives no spread, at least 2 are needed")
    power = power_spectrum(records)
    own = [band_figures(row, records.shape[1], rate, tone_hz, band)["sndr_db"] for row in power]
    values = band_figures(power.mean(axis=0), records.shape[1], rate, tone_hz, band)
    values.update(records=records.shape[0], sndr_seed_min_db=float(np.min(own)),
                  sndr_seed_max_db=float(np.max(own)), sndr_seed_std_db=float(np.std(own, ddof=1)))
    return values


def bitstream_sndr(bits, tone_hz=None):
    """SNDR figures of a bitstream at the modulator clock."""
    return sndr(decimate(bits), RATE, tone_hz)


def averaged_bitstream_sndr(streams, tone_hz=None):
    """Averaged SNDR figures of bitstreams at the modulator clock, one a row."""
    streams = list(streams)
    if not streams:
        raise MeasurementError("no bitstreams to average")
    return averaged_sndr([decimate(bits) for bits in streams], RATE, tone_hz)


def peak(results):
    """Highest SNDR with its spread over seeds, and worst third harmonic, over (amplitude in dBFS, figures) pairs."""
    results = list(results)
    if not results:
        raise MeasurementError("no amplitudes measured")
    for amplitude, values in results:
        if not np.isfinite(values["sndr_db"]):
            raise MeasurementError(f"SNDR at {amplitude:g} dBFS is not a number")
        missing = [name for name in SPREAD if name not in values]
        if missing:
            raise MeasurementError(f"SNDR at {amplitude:g} dBFS has no {', '.join(missing)}")
    best_amplitude, best = max(results, key=lambda pair: pair[1]["sndr_db"])
    peak_values = {"sndr_peak_db": best["sndr_db"], "sndr_peak_amplitude_dbfs": best_amplitude}
    peak_values.update({name.replace("sndr_", "sndr_peak_", 1): best[name] for name in SPREAD})

    harmonics = [(amplitude, values["hd3_dbc"]) for amplitude, values in results if values.get("hd3_dbc") is not None]
    if harmonics:
        worst_amplitude, worst = max(harmonics, key=lambda pair: pair[1])
        peak_values.update(hd3_worst_dbc=worst, hd3_worst_amplitude_dbfs=worst_amplitude)
    else:
        peak_values.update(hd3_worst_dbc=None, hd3_worst_amplitude_dbfs=None)
    return peak_values
