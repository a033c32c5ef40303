import math
import shutil

import numpy as np
import pytest

from model import bench, blocks, fit, loop, realnumber, spectrum

RATE = 256e3


# DC TRANSFER
def transfer(gain, cubic, clip, invert=False):
    vod = np.linspace(-0.9, 0.9, 361)
    vid = vod / gain + cubic * vod ** 3
    beyond = np.abs(vod) > clip
    vid[beyond] += np.sign(vod[beyond]) * 2.0 * (np.abs(vod[beyond]) - clip)
    return (-vid if invert else vid), vod


@pytest.mark.parametrize("invert", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_gain_curve_recovers_gain_cubic_and_swing(invert, reverse):
    vid, vod = transfer(1200.0, 3e-4, 0.75, invert)
    if reverse:
        vid, vod = vid[::-1], vod[::-1]
    result = fit.gain_curve(vid, vod)
    assert result["gain"] == pytest.approx(1200.0, rel=0.02)
    assert result["cubic"] == pytest.approx(3e-4, rel=0.1)
    assert result["clip_high"] == pytest.approx(0.75, abs=0.01)
    assert result["clip_low"] == pytest.approx(-0.75, abs=0.01)


def test_gain_curve_tells_a_low_gain():
    low = fit.gain_curve(*transfer(300.0, 0.0, 0.75))["gain"]
    high = fit.gain_curve(*transfer(1200.0, 0.0, 0.75))["gain"]
    assert low == pytest.approx(300.0, rel=0.02) and high == pytest.approx(1200.0, rel=0.02)


# GM CURVE
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_gm_curve_recovers_full_current_and_linear_range(sign):
    vid = np.linspace(-0.6, 0.6, 241)
    result = fit.gm_curve(vid, sign * 9e-6 * np.tanh(vid / 0.54) + 2e-7)
    assert result["imax"] == pytest.approx(9e-6, rel=0.01)
    assert result["vlin"] == pytest.approx(0.54, rel=0.01)
    assert result["gm"] == pytest.approx(9e-6 / 0.54, rel=0.02)
    assert result["sign"] == sign


def test_gm_curve_that_is_no_tanh_fails():
    vid = np.linspace(-0.6, 0.6, 241)
    with pytest.raises(fit.FitError, match="tanh"):
        fit.gm_curve(vid, 1e-6 * np.sign(vid) * np.cos(12 * vid))


# AC
def test_gain_bandwidth_of_a_single_pole():
    frequency = np.geomspace(1, 1e9, 181)
    magnitude = np.abs(1200 / (1 + 1j * frequency / 1250))
    assert fit.gain_bandwidth(frequency, magnitude) == pytest.approx(1.5e6, rel=0.01)
    assert fit.gain_bandwidth(frequency, magnitude / 2) == pytest.approx(0.75e6, rel=0.01)


def test_gain_bandwidth_ignores_a_feedthrough_floor():
    frequency = np.geomspace(1, 1e9, 181)
    magnitude = np.abs(1200 / (1 + 1j * frequency / 1250) + 6 / (1 + 1j * frequency / 3e7))
    assert fit.gain_bandwidth(frequency, magnitude) == pytest.approx(1.5e6, rel=0.05)


def test_gain_bandwidth_of_a_low_gain_single_pole():
    frequency = np.geomspace(1, 1e9, 181)
    magnitude = np.abs(60 / (1 + 1j * frequency / 25e3))
    assert fit.gain_bandwidth(frequency, magnitude) == pytest.approx(1.5e6, rel=0.01)


def test_gain_bandwidth_without_a_single_pole_region_fails():
    frequency = np.geomspace(1, 1e3, 31)
    with pytest.raises(fit.FitError, match="fewer than 3 points"):
        fit.gain_bandwidth(frequency, np.full(31, 1000.0))
    with pytest.raises(fit.FitError, match="never falls by 3 dB"):
        fit.gain_bandwidth(frequency, np.full(31, 10.0))


# STEP
@pytest.mark.parametrize("size", [0.25, -0.25])
def test_step_recovers_time_constant_and_rate(size):
    time = np.linspace(0, 4e-6, 4001)
    start, tau = 1e-6, 150e-9
    output = np.where(time < start, 0.0, size * (1 - np.exp(-(time - start) / tau)))
    result = fit.step_response(time, output, start, skip=0.0)
    assert result["tau"] == pytest.approx(tau, rel=0.02)
    assert result["slew"] == pytest.approx(abs(size) / tau, rel=0.02)
    assert result["step"] == pytest.approx(size, rel=1e-3)


def test_step_that_does_not_settle_fails():
    time = np.linspace(0, 4e-6, 4001)
    output = np.where(time < 1e-6, 0.0, 0.25 * (1 - np.exp(-(time - 1e-6) / 2e-6)))
    with pytest.raises(fit.FitError, match="not settled"):
        fit.step_response(time, output, 1e-6)


# NOISE
def test_noise_floor_and_flicker_coefficient():
    frequency = np.geomspace(1, 1e8, 161)
    density = 3e-14 + 9e-11 / frequency
    result = fit.noise_floor(frequency, density)
    assert result["thermal"] == pytest.approx(3e-14, rel=0.01)
    assert result["flicker"] == pytest.approx(9e-11, rel=0.01)
    assert result["corner"] == pytest.approx(3000, rel=0.02)


def test_noise_with_a_negative_density_fails():
    frequency = np.geomspace(1, 1e5, 51)
    density = 3e-14 + 9e-11 / frequency
    density[10] = -1e-14
    with pytest.raises(fit.FitError, match="not positive"):
        fit.noise_floor(frequency, density)


# COMPARATOR
@pytest.mark.parametrize("offsets, worst", [([-5e-3, 3e-3], -5e-3), ([3e-3, -5e-3], -5e-3),
                                             ([5e-3, -3e-3], 5e-3), ([-3e-3, 5e-3], 5e-3)])
def test_worst_offset_keeps_its_sign_in_either_order(offsets, worst):
    assert fit.worst_offset(offsets) == worst


# GARBLED CURVES
@pytest.mark.parametrize("function", [fit.gain_curve, fit.gm_curve, fit.gain_bandwidth, fit.noise_floor])
def test_curve_with_nan_fails(function):
    x = np.linspace(-0.5, 0.5, 50) + 1.0 if function in (fit.gain_bandwidth, fit.noise_floor) else np.linspace(-0.5, 0.5, 50)
    y = np.linspace(1.0, 2.0, 50)
    y[7] = math.nan
    with pytest.raises(fit.FitError, match="not finite"):
        function(x, y)


@pytest.mark.parametrize("function", [fit.gain_curve, fit.gm_curve, fit.noise_floor])
def test_curve_too_short_fails(function):
    with pytest.raises(fit.FitError, match="at least"):
        function([0.1, 0.2], [0.1, 0.2])


def test_empty_offsets_fail():
    with pytest.raises(fit.FitError, match="no finite offsets"):
        fit.worst_offset([])


# BLOCK RESULTS
def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="no such file"):
        blocks.read_table(tmp_path / "ac.txt", ["frequency", "gain"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency gain\n 1.0 1200\n 10.0 oops\n")
    with pytest.raises(blocks.BlockError, match="ac.txt:3: not a row of numbers"):
        blocks.read_table(path, ["frequency", "gain"])


def test_truncated_table_and_missing_column_fail(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency gain\n 1.0 1200\n 10.0\n")
    with pytest.raises(blocks.BlockError, match="1 columns, 2 named"):
        blocks.read_table(path, ["frequency", "gain"])
    path.write_text(" frequency gain\n 1.0 1200\n 10.0 1100\n")
    with pytest.raises(blocks.BlockError, match="no column phase"):
        blocks.read_table(path, ["frequency", "phase"])


class Finished:
    def __init__(self, code):
        self.code = code

    def wait(self, timeout=None):
        return self.code


@pytest.mark.parametrize("log, message", [
    ("figure done = 1\ndoAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    ("Error: no such vector gain\nfigure done = 1\n", "no such vector"),
    ("figure gain = 3\n", "did not reach its end"),
    ("figure gain = nan(ind)\nfigure done = 1\n", "reads"),
])
def test_failed_simulation_log_fails(tmp_path, log, message):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(blocks.BlockError, match=message):
        blocks.finish(tmp_path, Finished(0), 10)


def test_nonzero_exit_fails(tmp_path):
    (tmp_path / "run.log").write_text("figure done = 1\n")
    with pytest.raises(blocks.BlockError, match="exit code 1"):
        blocks.finish(tmp_path, Finished(1), 10)


def test_capacitor_arrays_read_from_the_top_level(tmp_path):
    assert blocks.capacitor_arrays() == {"cs1": "cmim_x8", "ci1": "cmim_x32", "cs2": "cmim_x2",
                                         "cr2": "cmim_x1", "ci2": "cmim_x4"}
    top = tmp_path / "top.spice"
    top.write_text("xcs1p t1p b1p cmim_x8\n")
    with pytest.raises(blocks.BlockError, match="no capacitor instance xci1p"):
        blocks.capacitor_arrays(top)


def test_mismatch_header_takes_the_mismatch_section(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n.temp -20\n")
    text = blocks.mismatch_header(header)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in text and "cornerMOShv.lib mos_ss\n" in text
    header.write_text(".temp -20\n")
    with pytest.raises(blocks.BlockError, match="mismatch"):
        blocks.mismatch_header(header)


# DYNAMIC RANGE
def test_dynamic_range_from_a_line_of_slope_one():
    sweep = [(level, max(level + 80.0, -10.0)) for level in bench.SWEEP_DBFS]
    assert bench.dynamic_range(sweep) == pytest.approx(80.0)
    shifted = [(level, sndr - 6.0) for level, sndr in sweep]
    assert bench.dynamic_range(shifted) == pytest.approx(74.0)


def test_dynamic_range_with_too_few_points_fails():
    with pytest.raises(bench.BenchError, match="noise-limited line"):
        bench.dynamic_range([(-6, 70.0), (-3, 72.0)])


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# REAL-NUMBER MODEL
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


@needs_icarus
@pytest.mark.parametrize("name, samples", [("tone", 4096), ("dc", 2048), ("random", 2048)])
def test_model_with_every_impairment_off_gives_the_ideal_loop_bits(tmp_path, name, samples):
    if name == "tone":
        vin = 0.25 * np.sin(2 * np.pi * 7 * np.arange(samples) / samples)
    elif name == "dc":
        vin = np.full(samples, -0.17)
    else:
        vin = np.random.default_rng(3).uniform(-0.3, 0.3, samples)
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(f"{value:.17g}\n" for value in vin))
    vvp = realnumber.build(realnumber.IDEAL, tmp_path)
    bits, _ = realnumber.run(vvp, tmp_path / "bits.txt", samples, stimulus=stimulus)
    expected, _ = loop.modulate(np.array([float(f"{value:.17g}") for value in vin]))
    assert np.array_equal(bits, expected)


@needs_icarus
def test_model_with_impairments_moves_the_bits_and_keeps_the_density(tmp_path):
    parameters = dict(realnumber.IDEAL, ideal=0, cp1=0.9e-12, cp2=0.9e-12, gain=1200.0, gbw1=1.5e6,
                      gbw2=1.5e6, vlin=0.54,
                      slew1=3e6, slew2=3e6, clip_high=0.8, clip_low=-0.8, thermal1=2e-4, thermal2=2e-4,
                      flicker=9e-11, offset=-5e-3)
    density = realnumber.ones_density(parameters, 0.25, 2048, tmp_path, skip=24)
    ideal = realnumber.ones_density(realnumber.IDEAL, 0.25, 2048, tmp_path / "ideal", skip=24)
    assert density == pytest.approx(0.75, abs=0.01)
    assert ideal == pytest.approx(0.75, abs=0.002)


@needs_icarus
def test_short_model_record_fails(tmp_path):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("0.1\n0.2\n")
    vvp = realnumber.build(realnumber.IDEAL, tmp_path)
    with pytest.raises(realnumber.ModelError, match="ends at sample 2"):
        realnumber.run(vvp, tmp_path / "bits.txt", 16, stimulus=stimulus)


def test_missing_model_parameter_fails(tmp_path):
    parameters = dict(realnumber.IDEAL)
    del parameters["gbw1"]
    with pytest.raises(realnumber.ModelError, match="missing: gbw1"):
        realnumber.write_parameters(parameters, tmp_path)


def test_non_finite_model_parameter_fails(tmp_path):
    with pytest.raises(realnumber.ModelError, match="gain is nan"):
        realnumber.write_parameters(dict(realnumber.IDEAL, gain=math.nan), tmp_path)


def test_truncated_bits_fail(tmp_path):
    class Done:
        returncode = 0

        def communicate(self):
            return "model_tb: samples = 8\n$finish called at 1 (1ps)\n", None

    path = tmp_path / "bits.txt"
    path.write_text("0101\n")
    with pytest.raises(realnumber.ModelError, match="truncated"):
        realnumber.finish(Done(), path, 8)
    path.write_text("0102010\n")
    with pytest.raises(Exception, match="non-binary"):
        realnumber.finish(Done(), path, 8)


def test_tone_settings_are_coherent():
    cycles = spectrum.coherent_frequency(bench.TONE_HZ, RATE, bench.TONE_SAMPLES) * bench.TONE_SAMPLES / RATE
    assert cycles == pytest.approx(round(cycles)) and round(cycles) % 2 == 1
    assert bench.amplitude_of(-6.0) == pytest.approx(0.25, rel=0.003)
