# In-band spectrum figures

import math

import numpy as np
from scipy.signal import windows

# Blackman-Harris main lobe, bins either side of a tone
LOBE = 4


class SpectrumError(ValueError):
    pass


def coherent_bin(record_length, target_bin):
    """The bin nearest target_bin that shares no factor with record_length, so every sample differs."""
    if record_length < 8 or not 0 < target_bin < record_length // 2:
        raise SpectrumError(f"no coherent bin near {target_bin} in a record of {record_length}")
    for distance in range(record_length // 2):
        for candidate in (target_bin - distance, target_bin + distance):
            if 0 < candidate < record_length // 2 and math.gcd(candidate, record_length) == 1:
                return candidate
    raise SpectrumError(f"no coherent bin in a record of {record_length}")


def sine(record_length, signal_bin, amplitude, phase=0.0):
    """A sine of signal_bin whole periods in record_length samples."""
    n = np.arange(record_length)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / record_length + phase)


def power_spectrum(samples):
    """Power in each bin from DC to half the sample rate, under a 4-term Blackman-Harris window."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise SpectrumError("need one record of at least 64 samples")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds a value that is not finite")
    window = windows.blackmanharris(len(samples), sym=False)
    return np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2


def in_band(samples, signal_bin, oversampling):
    """SNDR and SFDR in dB over the band up to fs / (2 OSR), DC and the tone's lobe left out.

    SNDR sums the tone's main lobe against every other bin of the band. SFDR
    compares the tone's peak bin with the largest other bin, and floor_db with
    the median one. Coherent sampling puts the tone and its harmonics each on one
    bin centre, and a spur that falls between bins reads at most 0.83 dB low
    under this window.
    """
    if oversampling < 1:
        raise SpectrumError("the oversampling ratio must be 1 or more")
    power = power_spectrum(samples)
    edge = len(np.asarray(samples)) // (2 * oversampling)
    if edge <= 4 * LOBE:
        raise SpectrumError("the band holds too few bins")
    if not 2 * LOBE < signal_bin <= edge - LOBE:
        raise SpectrumError(f"signal bin {signal_bin} does not lie inside the band of {edge} bins")
    lobe = slice(signal_bin - LOBE, signal_bin + LOBE + 1)
    signal = power[lobe].sum()
    peak = power[signal_bin]
    if signal <= 0 or peak < power[lobe].max():
        raise SpectrumError("the record holds no tone on the signal bin")
    rest = power[:edge + 1].copy()
    rest[:LOBE + 1] = 0
    rest[lobe] = 0
    noise = rest.sum()
    others = rest[rest > 0]
    if noise <= 0:
        raise SpectrumError("the band holds no noise, so the record cannot be a conversion")
    return {
        "sndr_db": 10 * math.log10(signal / noise),
        "sfdr_db": 10 * math.log10(peak / rest.max()),
        "spur_bin": int(np.argmax(rest)),
        "floor_db": 10 * math.log10(peak / np.median(others)),
    }


def worst(values):
    """Index and value of the lowest figure, the worst SNDR or SFDR of a set of seeds."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SpectrumError("no finite figures to judge")
    index = int(np.argmin(values))
    return index, float(values[index])
