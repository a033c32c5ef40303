import importlib.util
import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("clock_pwl", BENCHES / "clock_pwl.py")
clock_pwl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_pwl)

SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def seconds(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([munp]?)", text.lower())
    assert match, f"no time in {text!r}"
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def harness_benches():
    for deck in sorted(BENCHES.glob("*.sp")):
        if re.search(r"^\.include\s+harness\.spice", deck.read_text(), re.MULTILINE):
            yield deck


# HARNESS
def test_harness_includes_the_built_clock():
    harness = (BENCHES / "harness.spice").read_text()
    assert re.search(r"^\.include \.\./build/clock_pwl\.spice$", harness, re.MULTILINE)
    assert "pulse(" not in harness


def test_clock_period_is_the_harness_period():
    harness = (BENCHES / "harness.spice").read_text()
    period = re.search(r"^\.param period=(\S+)", harness, re.MULTILINE)
    assert period and seconds(period.group(1)) == pytest.approx(clock_pwl.PERIOD, rel=1e-12)


@pytest.mark.parametrize("deck", list(harness_benches()), ids=lambda deck: deck.stem)
def test_clock_runs_past_every_whole_circuit_bench(deck):
    stop = re.search(r"^\s*tran\s+\S+\s+(\S+)", deck.read_text(), re.MULTILINE)
    assert stop, f"{deck.name}: no tran line"
    assert seconds(stop.group(1)) < (clock_pwl.PERIODS - 1) * clock_pwl.PERIOD


# WAVEFORM
def level(text):
    if text == "0":
        return 0.0
    match = re.fullmatch(r"\{vdd(?:\*([0-9.]+))?\}", text)
    assert match, f"no level in {text!r}"
    return float(match.group(1) or 1.0)


def test_each_period_is_a_pulse_with_two_nanosecond_edges():
    points = clock_pwl.corners(periods=3)
    times = [time for time, _ in points]
    assert times == sorted(times)
    for time, text in points:
        phase = time % clock_pwl.PERIOD
        if phase < 2e-9:
            expected = phase / 2e-9
        elif phase < clock_pwl.PERIOD / 2:
            expected = 1.0
        else:
            expected = max(0.0, 1 - (phase - clock_pwl.PERIOD / 2) / 2e-9)
        assert level(text) == pytest.approx(expected, abs=1e-9), time


def test_clock_drives_the_macro_pin():
    assert re.search(r"^vclk clk 0 pwl\($", clock_pwl.deck(periods=2), re.MULTILINE)


def test_breakpoints_every_nanosecond_after_the_rising_edge():
    times = [time for time, _ in clock_pwl.corners(periods=2)]
    after = [time - clock_pwl.PERIOD for time in times if clock_pwl.PERIOD <= time < clock_pwl.PERIOD + 23e-9]
    gaps = [later - earlier for earlier, later in zip(after, after[1:])]
    assert after[-1] == pytest.approx(22e-9)
    assert max(gaps) <= 1e-9 + 1e-15
    assert max(gap for gap, time in zip(gaps, after) if time < 2e-9) <= 0.25e-9 + 1e-15


# MARKS AFTER THE RISING EDGE OF CLK_SRC
def test_marks_along_and_after_every_falling_edge():
    points = clock_pwl.marks(periods=2)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert all(text == "0" for _, text in points)
    half = clock_pwl.PERIOD / 2
    for start in (half, clock_pwl.PERIOD + half):
        after = [time - start for time in times if start <= time < start + 23e-9]
        assert after[0] == pytest.approx(0, abs=1e-15)
        assert after[-1] == pytest.approx(22e-9)
        gaps = [later - earlier for earlier, later in zip(after, after[1:])]
        assert max(gaps) <= 1e-9 + 1e-15
        assert max(gap for gap, time in zip(gaps, after) if time < 2e-9) <= 0.25e-9 + 1e-15


def test_marks_deck_holds_no_clock():
    text = clock_pwl.deck(periods=2, breakpoints_only=True)
    assert "vmarks clk_marks 0 pwl(" in text and "rmarks clk_marks 0 1g" in text
    assert "clk_src" not in text


def test_kit_cell_benches_include_the_marks():
    cells = (BENCHES / "sequencer_cells.spice").read_text()
    assert re.search(r"^\.include \.\./build/clock_marks\.spice$", cells, re.MULTILINE)


# BAD INPUT
@pytest.mark.parametrize("periods, period", [(0, 3.90625e-6), (10, 5e-9), (10, float("nan"))])
def test_impossible_clock_fails(periods, period):
    with pytest.raises(ValueError, match="no clock"):
        clock_pwl.corners(periods=periods, period=period)
    with pytest.raises(ValueError, match="no clock"):
        clock_pwl.marks(periods=periods, period=period)


def test_bad_period_count_fails_with_a_message(capsys):
    with pytest.raises(SystemExit):
        clock_pwl.main(["--marks", "--periods", "0", "/tmp/clock_marks.spice"])
    assert "no clock with 0 periods" in capsys.readouterr().err


def test_missing_output_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        clock_pwl.main([str(tmp_path / "missing" / "clock.spice")])
