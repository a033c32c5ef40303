"""Checks that every comparator decision of a whole-circuit run was resolved by the simulator."""

import warnings
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(xdut.p1)", "v(xdut.o2p)", "v(xdut.o2n)", "v(xdut.xcmp.outp)",
           "v(xdut.xcmp.outn)", "v(xdut.q)", "v(ready)")
PERIOD = 1 / 256e3
OFFSET_BOUND = 0.030  # V, the comparator's offset bound
RESOLVE_TIME = 20e-9  # s after p1 rises


class DecisionError(ValueError):
    """The record cannot be judged."""


def read_record(path):
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DecisionError(f"{path}: no such file")
    with path.open() as stream:
        header = stream.readline().split()
        names = [name.lower() for name in header]
        if names != list(COLUMNS):
            raise DecisionError(f"{path}: header {' '.join(header)[:200]!r} is not {' '.join(COLUMNS)!r}")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(stream, dtype=float, ndmin=2)
        except ValueError:
            data = None
    if data is None:
        _raise_at_fault(path)
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise DecisionError(f"{path}: fewer than two rows of {len(COLUMNS)} numbers")
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise DecisionError(f"{path}:{row + 2}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        row = int(np.flatnonzero(np.diff(data[:, 0]) < 0)[0])
        raise DecisionError(f"{path}:{row + 3}: time goes backwards")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def _raise_at_fault(path):
    # numpy's own message names neither the file nor its line, so the file is read again
    # line by line to find the first fault
    with path.open() as stream:
        next(stream)
        for number, line in enumerate(stream, 2):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise DecisionError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
            if len(values) != len(COLUMNS):
                raise DecisionError(f"{path}:{number}: {len(values)} columns, {len(COLUMNS)} expected")
    raise DecisionError(f"{path}: cannot be read as a table of numbers")


def crossings(times, values, level, rising=True):
    """Times at which values pass through level, interpolated between points."""
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    before, after = values[index - 1], values[index]
    fraction = (level - before) / (after - before)
    return times[index - 1] + fraction * (times[index] - times[index - 1])


def judge(record, vdd, period=PERIOD, source="record"):
    """Counts of the comparator decisions after ready; decision_errors is wrong bits plus unresolved phases."""
    if vdd <= 0 or period <= 0:
        raise DecisionError(f"vdd {vdd} and period {period} must be positive")
    half = vdd / 2
    times = record["time"]
    p1 = record["v(xdut.p1)"]

    # READY
    ready_rises = crossings(times, record["v(ready)"], half)
    if ready_rises.size == 0:
        raise DecisionError(f"{source}: ready never rises through {half:.3g} V")
    ready = ready_rises[0]

    # DECISIONS
    rises = crossings(times, p1, half)
    falls = crossings(times, p1, half, rising=False)
    starts = rises[(rises > ready) & (rises + period <= times[-1])]
    if starts.size == 0:
        raise DecisionError(f"{source}: no rise of p1 after ready ({ready:.6g} s) has a whole period "
                            f"of record behind it (truncated at {times[-1]:.6g} s)")

    # bit read in phi2
    next_fall = np.searchsorted(falls, starts, side="right")
    next_rise = np.searchsorted(rises, starts, side="right")
    ends = np.append(rises, np.inf)[next_rise]
    ends = np.minimum(ends, starts + period)
    fall_times = np.append(falls, np.inf)[next_fall]
    stuck = np.flatnonzero(fall_times >= ends)
    if stuck.size:
        raise DecisionError(f"{source}: p1 does not fall within the clock that starts at {starts[stuck[0]]:.6g} s")
    reads = (fall_times + ends) / 2

    # JUDGEMENT
    difference = np.interp(starts, times, record["v(xdut.o2p)"] - record["v(xdut.o2n)"])
    bit = np.interp(reads, times, record["v(xdut.q)"]) > half
    near = np.abs(difference) < OFFSET_BOUND
    wrong = ~near & (bit != (difference > 0))
    split = np.abs(np.interp(starts + RESOLVE_TIME, times,
                             record["v(xdut.xcmp.outp)"] - record["v(xdut.xcmp.outn)"]))
    unresolved = split < half
    return {"decision_errors": int(wrong.sum() + unresolved.sum()),
            "decisions": int(starts.size),
            "decisions_near": int(near.sum()),
            "wrong_bits": int(wrong.sum()),
            "unresolved": int(unresolved.sum())}


def judge_file(path, vdd, period=PERIOD):
    return judge(read_record(path), vdd, period, source=str(path))
