import math
import pathlib

import numpy as np
import pytest

import delay
import gmid
import spice


def test_crossing_finds_both_directions():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where(time < 5e-9, time / 5e-9, 2 - time / 5e-9)
    assert delay.crossing(time, wave, 0.25, 0, True) == pytest.approx(1.25e-9, rel=1e-6)
    assert delay.crossing(time, wave, 0.25, 5e-9, False) == pytest.approx(8.75e-9, rel=1e-6)
    assert math.isnan(delay.crossing(time, wave, 2.0, 0, True))


def test_settle_time_of_known_exponential():
    tau = 10e-9
    time = np.linspace(0, 200e-9, 20001)
    wave = 1 - np.exp(-time / tau)
    expected = tau * math.log(1 / 1e-3)
    assert delay.settle_time(time, wave, 1.0, 1e-3, 0, time[-1]) == pytest.approx(expected, rel=1e-3)
    assert math.isnan(delay.settle_time(time, wave, 1.0, 1e-3, 0, 50e-9))


def test_inversion_coefficient_recovers_ekv_curve():
    thermal_voltage = 0.025
    slope = 1.3
    coefficient = np.logspace(-3, 2, 200)
    ratio = 2 / (1 + np.sqrt(1 + 4 * coefficient))
    gm_id = ratio / (slope * thermal_voltage)
    current = 2e-7 * coefficient
    result = gmid.inversion_coefficient(current, gm_id, thermal_voltage)
    # the weak-inversion peak of this curve sits a little below 1/(n Ut)
    assert result[100] == pytest.approx(coefficient[100], rel=0.02)
    assert result[-1] / result[0] == pytest.approx(coefficient[-1] / coefficient[0], rel=1e-9)


def test_unknown_corner_is_refused():
    with pytest.raises(spice.SizingError, match="unknown corner"):
        spice.pick_corners(["tt", "nokit_hot"])
    assert spice.pick_corners(["all"]) == ["tt", "ss_cold", "ff_hot"]


def test_raw_reader(tmp_path: pathlib.Path):
    raw = tmp_path / "out.raw"
    raw.write_text("Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                   "\t0\tv(v-sweep)\tvoltage\n\t1\ti(@n.x1.n[ids])\tcurrent\n"
                   "Values:\n 0\t0.0\n\t1e-6\n 1\t0.5\n\t-2e-6\n")
    vectors = spice.read_raw(raw)
    assert list(vectors["@n.x1.n[ids]"]) == [1e-6, -2e-6]
    raw.write_text("Title: t\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                   "\t0\tv(v-sweep)\tvoltage\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t1\n")
    with pytest.raises(spice.SizingError, match="truncated"):
        spice.read_raw(raw)
    raw.write_text("garbage\n")
    with pytest.raises(spice.SizingError):
        spice.read_raw(raw)
