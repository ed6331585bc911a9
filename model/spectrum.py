"""In-band signal-to-noise-and-distortion of a coherent sine, Hann window.

A sine on bin k puts its power in bins k - 1 to k + 1 under the Hann window, and DC puts its own
into bins 0 and 1: neither is noise. Noise and distortion are the other bins up to the band edge.
"""
import numpy as np

DC_BINS = 2
SIGNAL_HALF_WIDTH = 1


def bin_powers(samples):
    samples = np.asarray(samples, dtype=float)
    window = np.hanning(samples.shape[-1] + 1)[:-1]
    return np.abs(np.fft.rfft(samples * window, axis=-1)) ** 2


def signal_and_noise(samples, signal_bin, band_bins):
    if not DC_BINS + SIGNAL_HALF_WIDTH <= signal_bin <= band_bins - SIGNAL_HALF_WIDTH:
        raise ValueError(f"signal bin {signal_bin} is not inside the band (bins 3 to {band_bins})")
    power = bin_powers(samples)
    if power.shape[-1] <= band_bins:
        raise ValueError("the record is shorter than its band")
    low, high = signal_bin - SIGNAL_HALF_WIDTH, signal_bin + SIGNAL_HALF_WIDTH + 1
    signal = power[..., low:high].sum(axis=-1)
    noise = power[..., DC_BINS:band_bins + 1].sum(axis=-1) - signal
    return signal, noise


def sndr_db(samples, signal_bin, band_bins):
    signal, noise = signal_and_noise(samples, signal_bin, band_bins)
    return 10.0 * np.log10(signal / noise)


def inband_noise_rms(samples, signal_bin, band_bins, amplitude):
    """In-band noise and distortion as an rms value, from the sine's known amplitude."""
    signal, noise = signal_and_noise(samples, signal_bin, band_bins)
    return amplitude / np.sqrt(2.0) * np.sqrt(noise / signal)


def peak(levels, values):
    """The largest value and the level it was found at; a sweep with a missing value fails."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or levels.size == 0:
        raise ValueError("peak: levels and values differ in length, or are empty")
    if not np.all(np.isfinite(values)):
        raise ValueError("peak: a value of the sweep is not a number")
    best = int(np.argmax(values))
    return values[best], levels[best]
