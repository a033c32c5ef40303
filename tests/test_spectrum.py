import math

import numpy as np
import pytest

from model import loop, spectrum

RATE = 256e3
BAND = 1e3


def sine_with_noise(amplitude, sigma, count=65536, seed=1):
    frequency = spectrum.coherent_frequency(190, RATE, count)
    time = np.arange(count) / RATE
    noise = np.random.default_rng(seed).normal(0, sigma, count)
    return amplitude * np.sin(2 * np.pi * frequency * time) + noise, frequency


def test_known_sndr():
    amplitude, sigma = 0.5, 1e-3
    record, frequency = sine_with_noise(amplitude, sigma)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * BAND / RATE))
    result = spectrum.analyse(record, RATE, BAND)
    assert result["sndr_db"] == pytest.approx(expected, abs=1.0)
    assert result["signal_hz"] == pytest.approx(frequency)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)


def test_sndr_follows_noise_power():
    quiet = spectrum.analyse(sine_with_noise(0.5, 1e-3)[0], RATE, BAND)["sndr_db"]
    loud = spectrum.analyse(sine_with_noise(0.5, 2e-3)[0], RATE, BAND)["sndr_db"]
    assert quiet - loud == pytest.approx(6.02, abs=1.0)


@pytest.mark.parametrize("swap", [False, True])
def test_two_tones_unequal_in_both_orders(swap):
    count = 65536
    time = np.arange(count) / RATE
    low = spectrum.coherent_frequency(190, RATE, count)
    high = spectrum.coherent_frequency(570, RATE, count)
    large, small = (high, low) if swap else (low, high)
    record = 0.5 * np.sin(2 * np.pi * large * time) + 0.005 * np.sin(2 * np.pi * small * time)
    record += np.random.default_rng(2).normal(0, 1e-5, count)
    result = spectrum.analyse(record, RATE, BAND)
    assert result["signal_hz"] == pytest.approx(large)
    assert result["sfdr_dbc"] == pytest.approx(40.0, abs=0.2)
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.5)


def test_ideal_loop_reaches_its_quantisation_limit():
    count = 65536
    frequency = spectrum.coherent_frequency(190, RATE, count)
    vin = 0.25 * np.sin(2 * np.pi * frequency * np.arange(count) / RATE)
    bits, states = loop.modulate(vin)
    result = spectrum.analyse(spectrum.bits_to_levels(bits), RATE, BAND)
    assert 80 < result["sndr_db"] < 90
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.1)
    assert np.max(np.abs(states[:, 0])) < 0.4


def test_short_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="too short"):
        spectrum.analyse(np.sin(np.arange(256)), RATE, BAND)


def test_non_binary_levels_fail():
    with pytest.raises(spectrum.SpectrumError, match="only 0 and 1"):
        spectrum.bits_to_levels([0, 1, 2, 1])


def test_non_finite_record_fails():
    record = np.zeros(4096)
    record[7] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.analyse(record, RATE, BAND)
