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


# COMMITTED OUTPUT
def test_committed_clock_matches_its_generator():
    assert (BENCHES / "clock_pwl.spice").read_text() == clock_pwl.deck()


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
def test_each_period_falls_then_rises_with_two_nanosecond_edges():
    points = clock_pwl.corners(periods=3)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert [level for _, level in points[:4]] == ["{vdd}", "0", "0", "{vdd}"]
    assert points[5][0] - points[4][0] == pytest.approx(2e-9)
    assert points[8][0] == pytest.approx(2 * clock_pwl.PERIOD)


# BAD INPUT
@pytest.mark.parametrize("periods, period", [(0, 3.90625e-6), (10, 5e-9), (10, float("nan"))])
def test_impossible_clock_fails(periods, period):
    with pytest.raises(ValueError, match="no clock"):
        clock_pwl.corners(periods=periods, period=period)


def test_missing_output_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        clock_pwl.main([str(tmp_path / "missing" / "clock.spice")])
