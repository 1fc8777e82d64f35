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
    return np.convolve(levels, taps, mode="valid")[::ratio]


def power_spectrum(samples):
    """One-sided power per bin in FS^2, with the Blackman-Harris window's noise bandwidth taken out.

    Dividing by N times the sum of the squared window scales the bins so that
    a sine's main lobe sums to its power and white noise sums to its variance."""
    window = blackmanharris(samples.size, sym=False)
    power = np.abs(np.fft.rfft(samples * window)) ** 2 / (samples.size * np.sum(window ** 2))
    power[1:] *= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    return power


def sndr(samples, rate=RATE, tone_hz=None, band=BAND):
    """SNDR, tone and third harmonic of a record in FS.

    The tone is the main lobe around the given frequency, else around the
    largest in-band peak. Noise and distortion are every other bin in the band
    outside the DC lobe. The hd3_dbc figure is None when the third harmonic's
    lobe does not lie wholly in the band."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < MINIMUM_SAMPLES:
        raise MeasurementError(f"{samples.size} samples are too few, at least {MINIMUM_SAMPLES} are needed")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("samples must be finite")
    if not rate > 2 * band[1]:
        raise MeasurementError(f"rate of {rate:g} Hz does not hold the band up to {band[1]:g} Hz")

    # bins of the band
    power = power_spectrum(samples)
    step = rate / samples.size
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


def bitstream_sndr(bits, tone_hz=None):
    """SNDR figures of a bitstream at the modulator clock."""
    return sndr(decimate(bits), RATE, tone_hz)


def peak(results):
    """Highest SNDR and worst third harmonic over (amplitude in dBFS, figures) pairs."""
    results = list(results)
    if not results:
        raise MeasurementError("no amplitudes measured")
    for amplitude, values in results:
        if not np.isfinite(values["sndr_db"]):
            raise MeasurementError(f"SNDR at {amplitude:g} dBFS is not a number")
    best_amplitude, best = max(results, key=lambda pair: pair[1]["sndr_db"])
    peak_values = {"sndr_peak_db": best["sndr_db"], "sndr_peak_amplitude_dbfs": best_amplitude}

    harmonics = [(amplitude, values["hd3_dbc"]) for amplitude, values in results if values.get("hd3_dbc") is not None]
    if harmonics:
        worst_amplitude, worst = max(harmonics, key=lambda pair: pair[1])
        peak_values.update(hd3_worst_dbc=worst, hd3_worst_amplitude_dbfs=worst_amplitude)
    else:
        peak_values.update(hd3_worst_dbc=None, hd3_worst_amplitude_dbfs=None)
    return peak_values
