import numpy as np
import pytest

from model import bitstream

PERIOD = 1 / 256e3
VDD = 1.2


def square_wave(bits, edge=2e-9, start=0.0):
    """A waveform holding each bit for one period, with edges at each period's start."""
    times, values = [start], [bits[0] * VDD]
    for index, bit in enumerate(bits):
        at = start + index * PERIOD
        times += [at + edge, at + PERIOD]
        values += [bit * VDD, bit * VDD]
    return np.array(times), np.array(values)


def test_samples_each_period_at_its_middle():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    times, values = square_wave(bits)
    read = bitstream.sample_bits(times, values, PERIOD / 2, PERIOD, len(bits), VDD)
    assert list(read) == bits


def test_sampling_on_the_wrong_edge_shows():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    times, values = square_wave(bits)
    late = bitstream.sample_bits(times, values, PERIOD * 1.5, PERIOD, len(bits) - 1, VDD)
    assert list(late) == bits[1:]


def test_truncated_waveform_fails():
    times, values = square_wave([1, 0, 1, 0])
    with pytest.raises(bitstream.BitstreamError, match="truncated"):
        bitstream.sample_bits(times, values, PERIOD / 2, PERIOD, 5, VDD)


def test_mid_level_is_no_bit():
    times = np.array([0.0, 10 * PERIOD])
    values = np.array([0.6, 0.6])
    with pytest.raises(bitstream.BitstreamError, match="non-binary"):
        bitstream.sample_bits(times, values, PERIOD / 2, PERIOD, 4, VDD)


def test_parse_bits_rejects_other_characters():
    assert list(bitstream.parse_bits("0110 1\n0")) == [0, 1, 1, 0, 1, 0]
    with pytest.raises(bitstream.BitstreamError, match="non-binary"):
        bitstream.parse_bits("0110201")
    with pytest.raises(bitstream.BitstreamError, match="empty"):
        bitstream.parse_bits(" \n")


@pytest.mark.parametrize("vin, bits, expected", [
    (0.0, [0, 1] * 128, 0.0),
    (0.25, [1, 1, 1, 0] * 64, 0.0),
    (-0.25, [1, 1, 1, 0] * 64, 50.0),
    (0.25, [0, 1] * 128, 25.0),
])
def test_density_error(vin, bits, expected):
    assert bitstream.density_error_pct(bits, vin) == pytest.approx(expected)


def test_waveform_file(tmp_path):
    good = tmp_path / "bit.txt"
    good.write_text("0.0 0.0\n1e-6 1.2\n2e-6 1.2\n")
    times, values = bitstream.read_waveform(good)
    assert list(values) == [0.0, 1.2, 1.2]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 0.0\n1e-6 oops\n")
    with pytest.raises(bitstream.BitstreamError, match="not a row of numbers"):
        bitstream.read_waveform(garbled)
    with pytest.raises(bitstream.BitstreamError, match="no such"):
        bitstream.read_waveform(tmp_path / "missing.txt")
