"""SNDR and SFDR of a bitstream or sampled signal, with a Hann window."""

import math

import numpy as np

DC_BINS = 2     # Hann leakage of DC reaches bin 1
SIGNAL_BINS = 2  # main lobe of a coherent tone, either side of its bin


class SpectrumError(ValueError):
    """The record cannot be analysed as asked."""


def _record(samples, minimum):
    data = np.asarray(samples, dtype=float)
    if data.ndim != 1 or data.size < minimum:
        raise SpectrumError(f"a record of at least {minimum} samples is needed, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise SpectrumError("the record holds values that are not finite")
    return data


def power_spectrum(samples):
    """Bin powers of the Hann-windowed record, up to half the sampling rate."""
    data = _record(samples, 64)
    window = np.hanning(data.size + 1)[:-1]
    spectrum = np.fft.rfft((data - data.mean()) * window)
    return np.abs(spectrum) ** 2


def _lobe(power, centre):
    low = max(centre - SIGNAL_BINS, 0)
    return low, min(centre + SIGNAL_BINS + 1, power.size)


def analyse(samples, rate, band, signal_hz=None):
    """SNDR and SFDR in dB over 0 to band Hz; the signal is the largest in-band tone unless given."""
    power = power_spectrum(samples)
    count = 2 * (power.size - 1)
    resolution = rate / count
    last = int(math.floor(band / resolution))
    if last <= DC_BINS + 2 * SIGNAL_BINS + 1:
        raise SpectrumError(f"a band of {band} Hz holds only {last} bins of {resolution:.4g} Hz: the record is too short")
    if signal_hz is None:
        centre = DC_BINS + int(np.argmax(power[DC_BINS:last + 1]))
    else:
        centre = int(round(signal_hz / resolution))
        if not DC_BINS <= centre <= last:
            raise SpectrumError(f"the signal at {signal_hz} Hz lies outside bins {DC_BINS} to {last}")
    low, high = _lobe(power, centre)
    signal = power[low:high].sum()
    in_band = np.zeros(power.size, dtype=bool)
    in_band[DC_BINS:last + 1] = True
    in_band[low:high] = False
    noise = power[in_band].sum()
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no signal or no noise in band; the record is constant or synthetic beyond resolution")
    spur = _largest_spur(power, in_band, last)
    return {"sndr_db": 10 * math.log10(signal / noise),
            "sfdr_dbc": 10 * math.log10(signal / spur),
            "signal_hz": centre * resolution,
            "signal_dbfs": 10 * math.log10(signal / full_scale_power(count))}


def _largest_spur(power, in_band, last):
    """Power of the largest in-band tone other than the signal, taken over its own main lobe."""
    candidates = np.flatnonzero(in_band[:last + 1])
    peak = candidates[np.argmax(power[candidates])]
    low, high = _lobe(power, peak)
    return power[low:high][in_band[low:high]].sum()


def full_scale_power(count):
    """Lobe power of a coherent full-scale sine (amplitude 1) in a record of count samples."""
    cycles = 7
    power = power_spectrum(np.sin(2 * np.pi * cycles * np.arange(count) / count))
    low, high = _lobe(power, cycles)
    return power[low:high].sum()


def bits_to_levels(bits):
    """A 0/1 stream as -1/+1, the modulator's full scale."""
    data = np.asarray(bits)
    if data.size and not np.all((data == 0) | (data == 1)):
        raise SpectrumError("a bitstream holds only 0 and 1")
    return 2.0 * data - 1.0


def coherent_frequency(target, rate, count, least_cycles=3):
    """The frequency nearest target with an odd whole number of cycles, at least least_cycles, in count samples."""
    exact = target * count / rate
    cycles = max(least_cycles, int(round(exact)))
    if cycles % 2 == 0:
        cycles += 1 if exact >= cycles or cycles == least_cycles - 1 else -1
    cycles = max(cycles, least_cycles + (least_cycles % 2 == 0))
    return cycles * rate / count
