"""Reads the modulator's bit from a simulated waveform, one sample a clock."""

import math
from pathlib import Path

import numpy as np


class BitstreamError(ValueError):
    """The waveform cannot give the bits that were asked for."""


def read_waveform(path, column=1):
    """Times and values from an ngspice wrdata file (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise BitstreamError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise BitstreamError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(numbers) < 2 * column:
            raise BitstreamError(f"{path}:{number}: {len(numbers)} columns, column {column} asked for")
        rows.append((numbers[0], numbers[2 * column - 1]))
    if len(rows) < 2:
        raise BitstreamError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise BitstreamError(f"{path}: times go backwards or values are not finite")
    return data[:, 0], data[:, 1]


def sample_bits(times, values, start, period, count, vdd):
    """The bit at start + k * period for k below count; a level between 30% and 70% of vdd is no bit."""
    if count < 1 or period <= 0 or vdd <= 0:
        raise BitstreamError(f"count {count}, period {period} and vdd {vdd} must be positive")
    instants = start + period * np.arange(count)
    if instants[0] < times[0] or instants[-1] > times[-1]:
        raise BitstreamError(f"the waveform covers {times[0]:.6g} to {times[-1]:.6g} s, "
                             f"but {count} bits need {instants[0]:.6g} to {instants[-1]:.6g} s (truncated)")
    levels = np.interp(instants, times, values)
    undecided = np.flatnonzero((levels > 0.3 * vdd) & (levels < 0.7 * vdd))
    if undecided.size:
        first = undecided[0]
        raise BitstreamError(f"{undecided.size} of {count} samples are neither 0 nor 1, "
                             f"first {levels[first]:.3f} V at {instants[first]:.6g} s (non-binary)")
    return (levels >= 0.5 * vdd).astype(int)


def parse_bits(text):
    """Bits from text of 0 and 1 characters, white space ignored."""
    cleaned = "".join(text.split())
    if not cleaned:
        raise BitstreamError("empty bitstream")
    stray = set(cleaned) - {"0", "1"}
    if stray:
        raise BitstreamError(f"non-binary characters in bitstream: {''.join(sorted(stray))[:20]!r}")
    return np.frombuffer(cleaned.encode(), dtype=np.uint8) - ord("0")


def ideal_density(vin, full_scale=0.5):
    """Ones density of an ideal modulator at differential input vin."""
    return (1 + vin / full_scale) / 2


def density_error_pct(bits, vin, full_scale=0.5):
    if len(bits) == 0:
        raise BitstreamError("no bits to count")
    return abs(float(np.mean(bits)) - ideal_density(vin, full_scale)) * 100


def is_number(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


def bits_after_ready(path, vdd, count, period, settle_clocks=1):
    """The bits of count clocks, starting settle_clocks after the clock in which ready rose.

    The file holds the bit and ready as ngspice wrdata writes two vectors. Each bit is read
    three quarters into its clock, in phi2, where the SR latch holds it.
    """
    times, bit = read_waveform(path, column=1)
    ready_times, ready = read_waveform(path, column=2)
    high = np.flatnonzero(ready > 0.5 * vdd)
    if high.size == 0:
        raise BitstreamError(f"{path}: ready never rose")
    rose = ready_times[high[0]]
    first_clock = math.ceil(rose / period) + settle_clocks
    return sample_bits(times, bit, (first_clock + 0.75) * period, period, count, vdd)
