#!/usr/bin/env python3
"""Delay tables of the kit inverters and of design/tgate.spice at each corner."""

import argparse
import sys

import numpy as np

import spice

INVERTERS = [1, 2, 4, 8]
INVERTER_LOADS_FF = [5, 10, 20, 50, 100, 200]
INPUT_EDGE = 100e-12
INVERTER_PERIOD = 20e-9

TGATE_WIDTHS_UM = [0.5, 1.0, 2.0, 3.0, 4.0]
TGATE_LENGTH_UM = 0.13
TGATE_LOADS_PF = [0.125, 0.25, 0.5, 1.0, 2.0]
RON_STEP = 0.025
RON_PROBE = 1e-3
STEP_LOW, STEP_HIGH = 0.35, 0.85
STEP_HALF_PERIOD = 1e-6
SETTLE_FRACTION = 1e-3


def crossing(time, wave, level, after, rising):
    """First time after `after` where wave crosses level in the given direction."""
    start = np.searchsorted(time, after)
    segment = wave[start:] - level
    if rising:
        hits = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
    else:
        hits = np.nonzero((segment[:-1] > 0) & (segment[1:] <= 0))[0]
    if len(hits) == 0:
        return np.nan
    index = start + hits[0]
    fraction = -segment[hits[0]] / (segment[hits[0] + 1] - segment[hits[0]])
    return time[index] + fraction * (time[index + 1] - time[index])


def settle_time(time, wave, final, tolerance, start, stop):
    """Time after start from which wave stays within tolerance of final until stop."""
    window = (time >= start) & (time <= stop)
    outside = np.nonzero(window & (np.abs(wave - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > stop:
        return np.nan
    return time[last + 1] - start


# INVERTER TABLE

def inverter_deck(corner):
    vdd = spice.CORNERS[corner]["vdd"]
    half = INVERTER_PERIOD / 2
    lines = [f"inverter delay {corner}", spice.header(corner), f".include {spice.stdcells()}",
             "vsupply vdd 0 dc {vdd}",
             f"vin in 0 pulse(0 {vdd} 1n {INPUT_EDGE} {INPUT_EDGE} {half - INPUT_EDGE} {INVERTER_PERIOD})"]
    saves = ["v(in)"]
    for size in INVERTERS:
        for load in INVERTER_LOADS_FF:
            node = f"y{size}_{load}"
            lines.append(f"x{node} {node} in vdd 0 sg13g2_inv_{size}")
            lines.append(f"c{node} {node} 0 {load}f")
            saves.append(f"v({node})")
    lines += [".options method=gear reltol=1e-4", ".control", "set filetype=ascii",
              "save " + " ".join(saves), f"tran 2p {1e-9 + INVERTER_PERIOD:.4g}",
              "write out.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_rows(corner, vectors):
    vdd = spice.CORNERS[corner]["vdd"]
    time = spice.vector(vectors, "time")
    stimulus = spice.vector(vectors, "v(in)")
    input_rise = crossing(time, stimulus, vdd / 2, 0, True)
    input_fall = crossing(time, stimulus, vdd / 2, input_rise, False)
    rows = []
    for size in INVERTERS:
        for load in INVERTER_LOADS_FF:
            wave = spice.vector(vectors, f"v(y{size}_{load})")
            falls = crossing(time, wave, vdd / 2, input_rise, False)
            rises = crossing(time, wave, vdd / 2, input_fall, True)
            fall_time = (crossing(time, wave, 0.1 * vdd, input_rise, False)
                         - crossing(time, wave, 0.9 * vdd, input_rise, False))
            rise_time = (crossing(time, wave, 0.9 * vdd, input_fall, True)
                         - crossing(time, wave, 0.1 * vdd, input_fall, True))
            row = [size, load, (falls - input_rise) * 1e12, (rises - input_fall) * 1e12,
                   fall_time * 1e12, rise_time * 1e12]
            if not np.isfinite(row).all():
                raise spice.SizingError(f"inverter {size}x into {load} fF at {corner} did not switch")
            rows.append(row)
    return rows


# TRANSMISSION GATE TABLES

def tgate_subcircuit():
    path = spice.ROOT / "design" / "tgate.spice"
    if not path.is_file():
        raise spice.SizingError(f"{path} not found")
    return f".include {path}"


def ron_deck(corner):
    vdd = spice.CORNERS[corner]["vdd"]
    lines = [f"tgate on-resistance {corner}", spice.header(corner), tgate_subcircuit(),
             "vsupply vdd 0 dc {vdd}", "vgate g 0 dc {vdd}", "vgatebar gb 0 dc 0", "vin a 0 dc 0"]
    saves = ["v(a)"]
    for index, width in enumerate(TGATE_WIDTHS_UM):
        # a small offset across the switch, read through its own ammeter
        lines.append(f"xs{index} a b{index} g gb vdd 0 tgate w={width}u l={TGATE_LENGTH_UM}u")
        lines.append(f"vprobe{index} b{index} c{index} dc 0")
        lines.append(f"voffset{index} c{index} a dc {RON_PROBE}")
        saves.append(f"i(vprobe{index})")
    lines += [".control", "set filetype=ascii", "save " + " ".join(saves),
              f"dc vin 0 {vdd + 1e-6:.6f} {RON_STEP}", "write out.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ron_rows(corner, vectors):
    level = spice.vector(vectors, "v(a)")
    rows = []
    for index, width in enumerate(TGATE_WIDTHS_UM):
        current = np.abs(spice.vector(vectors, f"i(vprobe{index})"))
        if (current <= 0).any():
            raise spice.SizingError(f"tgate w={width}u at {corner} carries no current")
        for point in range(len(level)):
            ron = RON_PROBE / current[point]
            rows.append([width, TGATE_LENGTH_UM, round(float(level[point]), 4), ron, ron * width])
    return rows


def step_deck(corner):
    lines = [f"tgate step settling {corner}", spice.header(corner), tgate_subcircuit(),
             "vsupply vdd 0 dc {vdd}", "vgate g 0 dc {vdd}", "vgatebar gb 0 dc 0",
             f"vin a 0 pulse({STEP_LOW} {STEP_HIGH} 10n {INPUT_EDGE} {INPUT_EDGE} "
             f"{STEP_HALF_PERIOD} {2 * STEP_HALF_PERIOD + 2 * INPUT_EDGE})"]
    saves = ["v(a)"]
    for width in TGATE_WIDTHS_UM:
        for load in TGATE_LOADS_PF:
            node = f"b{_tag(width)}_{_tag(load)}"
            lines.append(f"x{node} a {node} g gb vdd 0 tgate w={width}u l={TGATE_LENGTH_UM}u")
            lines.append(f"c{node} {node} 0 {load}p")
            saves.append(f"v({node})")
    stop = 10e-9 + 2 * STEP_HALF_PERIOD + 2 * INPUT_EDGE
    lines += [".options method=gear reltol=1e-4", f".ic " + " ".join(f"{s}={STEP_LOW}" for s in saves[1:]),
              ".control", "set filetype=ascii", "save " + " ".join(saves),
              f"tran 10p {stop:.4g} 0 0.1n", "write out.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _tag(value):
    return f"{value:g}".replace(".", "p")


def step_rows(corner, vectors):
    time = spice.vector(vectors, "time")
    stimulus = spice.vector(vectors, "v(a)")
    middle = (STEP_LOW + STEP_HIGH) / 2
    tolerance = SETTLE_FRACTION * (STEP_HIGH - STEP_LOW)
    rise_start = crossing(time, stimulus, middle, 0, True)
    fall_start = crossing(time, stimulus, middle, rise_start, False)
    rows = []
    for width in TGATE_WIDTHS_UM:
        for load in TGATE_LOADS_PF:
            wave = spice.vector(vectors, f"v(b{_tag(width)}_{_tag(load)})")
            rise_delay = crossing(time, wave, middle, rise_start, True) - rise_start
            fall_delay = crossing(time, wave, middle, fall_start, False) - fall_start
            rise_settle = settle_time(time, wave, STEP_HIGH, tolerance, rise_start,
                                       fall_start - INPUT_EDGE)
            fall_settle = settle_time(time, wave, STEP_LOW, tolerance, fall_start, time[-1])
            row = [width, TGATE_LENGTH_UM, load, rise_delay * 1e9, fall_delay * 1e9,
                   rise_settle * 1e9, fall_settle * 1e9]
            if not np.isfinite(row).all():
                raise spice.SizingError(f"tgate w={width}u into {load} pF at {corner} did not settle")
            rows.append(row)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=["all"],
                        help="corners to run (tt ss_cold ff_hot, or all)")
    arguments = parser.parse_args()
    tables = {
        "inverter": (inverter_deck, inverter_rows,
                     ["size", "load_ff", "fall_delay_ps", "rise_delay_ps", "fall_time_ps", "rise_time_ps"]),
        "tgate_ron": (ron_deck, ron_rows, ["w_um", "l_um", "vin", "ron_ohm", "ron_w_ohm_um"]),
        "tgate_delay": (step_deck, step_rows,
                        ["w_um", "l_um", "load_pf", "rise_delay_ns", "fall_delay_ns",
                         "rise_settle_ns", "fall_settle_ns"]),
    }
    try:
        corners = spice.pick_corners(arguments.corner)
        jobs = {f"{name}_{corner}": build(corner)
                for name, (build, _, _) in tables.items() for corner in corners}
        results = spice.run_decks(jobs)
        command = ("python3 sizing/delay.py " + " ".join(sys.argv[1:])).strip()
        for name, (_, parse, columns) in tables.items():
            for corner in corners:
                rows = parse(corner, results[f"{name}_{corner}"])
                path = spice.TABLES / f"{name}_{corner}.csv"
                spice.write_table(path, command, columns, rows)
                print(f"wrote {path.relative_to(spice.ROOT)} ({len(rows)} rows)")
    except spice.SizingError as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
