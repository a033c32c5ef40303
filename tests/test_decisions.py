import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import decisions

PERIOD = decisions.PERIOD
VDD = 1.2
CLOCKS = 8
READY = 2.6 * PERIOD  # between the third and fourth rises of p1
AFTER_READY = CLOCKS - 3


def rise(k):
    return (k + 0.25) * PERIOD


def build(inputs, bits=None, flip=(), unresolved=(), separation=5e-9, end=None):
    """A record of one clock per input, with p1 high for 45 % of each clock from rise(k)."""
    bits = [int(value > 0) for value in inputs] if bits is None else bits
    edge = 1e-9
    points = {name: ([0.0], [value]) for name, value in
              (("v(xdut.p1)", 0.0), ("v(xdut.o2p)", 0.6), ("v(xdut.o2n)", 0.6), ("v(xdut.xcmp.outp)", VDD),
               ("v(xdut.xcmp.outn)", VDD), ("v(xdut.q)", 0.0), ("v(ready)", 0.0))}

    def add(name, at, value):
        times, values = points[name]
        times += [at, at + edge]
        values += [values[-1], value]

    add("v(ready)", READY, VDD)
    for k, (difference, bit) in enumerate(zip(inputs, bits)):
        start, stop = rise(k), rise(k) + 0.45 * PERIOD

        # integrator output, updated in phi2 of the clock before
        add("v(xdut.o2p)", start - 0.2 * PERIOD, 0.6 + difference / 2)
        add("v(xdut.o2n)", start - 0.2 * PERIOD, 0.6 - difference / 2)

        # clock and comparator
        add("v(xdut.p1)", start - edge / 2, VDD)
        add("v(xdut.p1)", stop - edge / 2, 0.0)
        low = 0.56 if k in unresolved else 0.0
        falling = "v(xdut.xcmp.outp)" if bit else "v(xdut.xcmp.outn)"
        add(falling, start + separation, low)
        add(falling, stop, VDD)
        if k in unresolved:
            other = "v(xdut.xcmp.outn)" if bit else "v(xdut.xcmp.outp)"
            add(other, start + separation, low)
            add(other, stop, VDD)

        # SR latch
        add("v(xdut.q)", start + separation + 2e-9, bit * VDD)
        if k in flip:
            add("v(xdut.q)", stop + 1e-9, (1 - bit) * VDD)

    end = rise(CLOCKS) + 0.05 * PERIOD if end is None else end
    spare = np.random.default_rng(3).uniform(0, end, 40 * CLOCKS)
    grid = np.unique(np.concatenate([spare, [end], *[points[name][0] for name in points]]))
    grid = grid[grid <= end]
    record = {"time": grid}
    for name, (times, values) in points.items():
        last = max(times[-1], end) + PERIOD
        record[name] = np.interp(grid, np.append(times, last), np.append(values, values[-1]))
    return record


def write(record, path):
    columns = np.column_stack([record[name] for name in decisions.COLUMNS])
    header = "".join(f" {name:<16}" for name in decisions.COLUMNS)
    np.savetxt(path, columns, fmt="% .8e", delimiter="  ", header=header, comments="")
    return path


def clean_inputs():
    return [0.1 * (-1) ** k for k in range(CLOCKS)]


def test_clean_record(tmp_path):
    result = decisions.judge_file(write(build(clean_inputs()), tmp_path / "decide.txt"), VDD)
    assert result["decision_errors"] == 0
    assert result["decisions"] == AFTER_READY
    assert result["decisions_near"] == 0


def test_last_clock_needs_a_whole_period():
    record = build(clean_inputs(), end=rise(CLOCKS - 1) + 0.9 * PERIOD)
    assert decisions.judge(record, VDD)["decisions"] == AFTER_READY - 1


@pytest.mark.parametrize("clock", [3, CLOCKS - 1])
def test_one_wrong_bit_first_or_last(clock):
    bits = [int(value > 0) for value in clean_inputs()]
    bits[clock] = 1 - bits[clock]
    result = decisions.judge(build(clean_inputs(), bits), VDD)
    assert result["decision_errors"] == 1
    assert result["wrong_bits"] == 1
    assert result["decisions"] == AFTER_READY


def test_latch_flip_at_reset():
    result = decisions.judge(build(clean_inputs(), flip={5}), VDD)
    assert result["decision_errors"] == 1
    assert result["wrong_bits"] == 1


def test_unresolved_phase():
    result = decisions.judge(build(clean_inputs(), unresolved={4}), VDD)
    assert result["decision_errors"] == 1
    assert result["unresolved"] == 1
    assert result["wrong_bits"] == 0


@pytest.mark.parametrize("separation, expected", [(15e-9, 0), (25e-9, AFTER_READY)])
def test_resolution_is_read_20_ns_after_the_rise(separation, expected):
    result = decisions.judge(build(clean_inputs(), separation=separation), VDD)
    assert result["unresolved"] == expected


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("size, near, errors", [(0.020, 1, 0), (0.040, 0, 1)])
def test_offset_band(sign, size, near, errors):
    inputs = clean_inputs()
    inputs[4] = sign * size
    bits = [int(value > 0) for value in inputs]
    bits[4] = 1 - bits[4]
    result = decisions.judge(build(inputs, bits), VDD)
    assert result["decisions_near"] == near
    assert result["decision_errors"] == errors


def test_rises_before_ready_are_not_judged():
    bits = [int(value > 0) for value in clean_inputs()]
    for clock in range(3):
        bits[clock] = 1 - bits[clock]
    result = decisions.judge(build(clean_inputs(), bits, unresolved={0, 1, 2}), VDD)
    assert result["decision_errors"] == 0
    assert result["decisions"] == AFTER_READY


def test_missing_file(tmp_path):
    with pytest.raises(decisions.DecisionError, match="decide.txt: no such file"):
        decisions.judge_file(tmp_path / "decide.txt", VDD)


def test_wrong_header(tmp_path):
    path = write(build(clean_inputs()), tmp_path / "decide.txt")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.o2n)", "v(xdut.o1n)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(decisions.DecisionError, match="header"):
        decisions.judge_file(path, VDD)


def test_non_numeric_line(tmp_path):
    path = write(build(clean_inputs()), tmp_path / "decide.txt")
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(decisions.DecisionError, match=r"decide.txt:51: not a row of numbers"):
        decisions.judge_file(path, VDD)


def test_short_row(tmp_path):
    path = write(build(clean_inputs()), tmp_path / "decide.txt")
    lines = path.read_text().splitlines()
    lines[20] = lines[20].rsplit(None, 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(decisions.DecisionError, match=r"decide.txt:21: 7 columns"):
        decisions.judge_file(path, VDD)


def test_truncated_record(tmp_path):
    record = build(clean_inputs(), end=rise(3) + 0.8 * PERIOD)
    path = write(record, tmp_path / "decide.txt")
    with pytest.raises(decisions.DecisionError, match="truncated"):
        decisions.judge_file(path, VDD)


def test_ready_never_rises():
    record = build(clean_inputs())
    record["v(ready)"] = np.zeros_like(record["time"])
    with pytest.raises(decisions.DecisionError, match="ready never rises"):
        decisions.judge(record, VDD)


def run_post(folder, mode="dc"):
    script = Path(__file__).resolve().parent.parent / "benches" / "bitstream_post.py"
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(script), mode, "--clocks", "4", "--folder", str(folder)],
                          capture_output=True, text=True, env=environment)


def write_bits(record, path):
    # bit and ready as wrdata writes two vectors, each with its own time column
    time = record["time"]
    np.savetxt(path, np.column_stack([time, record["v(xdut.q)"], time, record["v(ready)"]]), fmt="% .8e")


def test_post_prints_the_figures(tmp_path):
    record = build(clean_inputs(), flip={6})
    write_bits(record, tmp_path / "bit.txt")
    write(record, tmp_path / "decide.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "decision_errors = 1" in lines
    assert f"decisions = {AFTER_READY}" in lines
    assert "decisions_near = 0" in lines


@pytest.mark.parametrize("mode", ["dc", "tone"])
def test_post_fails_without_decide_file(tmp_path, mode):
    write_bits(build(clean_inputs()), tmp_path / "bit.txt")
    result = run_post(tmp_path, mode)
    assert result.returncode != 0
    assert "decide.txt: no such file" in result.stderr
    assert "decision" not in result.stdout
