#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the fitted loop model, its tone and its sweep."""

import argparse
import concurrent.futures
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bitstream, blocks, fit, realnumber, spectrum  # noqa: E402

RATE = 256e3
BAND = 1e3
FULL_SCALE = 0.5         # V differential, 0 dBFS
TONE_DBFS = -6.0
TONE_HZ = 190.0
TONE_SAMPLES = 65536
SWEEP_SAMPLES = 16384
SWEEP_DBFS = [-100, -90, -80, -70, -60, -50, -40, -30, -20, -12, -6, -3]
# The dynamic range is read from the sweep's noise-limited points, where SNDR rises 1 dB a dB.
LINE_DBFS = -20
LINE_SNDR = (6.0, 60.0)
BOLTZMANN = 1.380649e-23
SEED = 1


class BenchError(RuntimeError):
    pass


# PARAMETERS
def parameters_from(raw, temperature):
    """Model parameters and the figures that show them, from the block simulations."""
    capacitance = raw["capacitance"]
    for name, value in capacitance.items():
        if not 1e-14 < value < 1e-10:
            raise BenchError(f"capacitor {name} reads {value:.3g} F")
    transfer = fit.gain_curve(raw["transfer"]["vid"], raw["transfer"]["vod"])
    pair = fit.gm_curve(raw["gm"]["v-sweep"], raw["gm"]["difference"])
    gbw = fit.gain_bandwidth(raw["ac"]["frequency"], raw["ac"]["gain"])
    step = fit.step_response(raw["step"]["time"], raw["step"]["vod"], blocks.STEP_START)
    gbw2 = fit.gain_bandwidth(raw["ac2"]["frequency"], raw["ac2"]["gain"])
    step2 = fit.step_response(raw["step2"]["time"], raw["step2"]["vod"], blocks.STEP_START)
    noise = fit.noise_floor(raw["noise"]["frequency"], raw["noise"]["inoise_spectrum"])
    offset = fit.worst_offset(raw["offsets"])

    # Each step's time constant is 1 / (2 pi beta GBW), which gives the summing node's own
    # capacitance beside the loop capacitors. It is an effective value: the wells, the pair
    # and the switches, and the OTA's second pole, which slows the step beyond the single pole.
    cs1, ci1 = capacitance["cs1"], capacitance["ci1"]
    cs2, cr2, ci2 = capacitance["cs2"], capacitance["cr2"], capacitance["ci2"]
    cp1 = summing_node(step["tau"], gbw, ci1, cs1 + ci1, "first")
    cp2 = summing_node(step2["tau"], gbw2, ci2, cs2 + cr2 + ci2, "second")
    beta1 = ci1 / (cs1 + cp1 + ci1)
    beta2 = ci2 / (cs2 + cr2 + cp2 + ci2)

    # Thermal noise sampled through the closed loop's noise bandwidth, (pi/2) beta GBW
    thermal1 = math.sqrt(noise["thermal"] * math.pi / 2 * beta1 * gbw)
    thermal2 = math.sqrt(noise["thermal"] * math.pi / 2 * beta2 * gbw2)

    parameters = {
        "ideal": 0, "cs1": cs1, "ci1": ci1, "cs2": cs2, "cr2": cr2, "ci2": ci2, "cp1": cp1, "cp2": cp2,
        "gain": transfer["gain"], "cubic": transfer["cubic"], "gbw1": gbw, "gbw2": gbw2,
        "vlin": pair["vlin"], "slew1": step["slew"], "slew2": step2["slew"],
        "clip_high": transfer["clip_high"], "clip_low": transfer["clip_low"],
        "thermal1": thermal1, "thermal2": thermal2, "flicker": noise["flicker"], "offset": offset,
        "temperature": temperature, "seed": SEED,
    }

    # In-band noise at the input, an estimate: kT/C of Cs1 in both phases, the OTA's sampled
    # thermal noise and its flicker noise from the first bin of a 65536-sample record to the band edge
    kelvin = temperature + 273.15
    ktc = 4 * BOLTZMANN * kelvin / cs1 / (RATE / 2 / BAND)
    thermal = thermal1 ** 2 / (RATE / 2 / BAND)
    flicker = noise["flicker"] * math.log(BAND / (RATE / TONE_SAMPLES))
    figures = {
        "gain_db": 20 * math.log10(transfer["gain"]), "gbw_mhz": gbw / 1e6, "gbw2_mhz": gbw2 / 1e6,
        "slew_v_per_us": step["slew"] / 1e6, "slew2_v_per_us": step2["slew"] / 1e6,
        "tau_ns": step["tau"] * 1e9, "tau2_ns": step2["tau"] * 1e9, "vlin_v": pair["vlin"],
        "clip_high_v": transfer["clip_high"], "clip_low_v": transfer["clip_low"],
        "cp1_pf": cp1 * 1e12, "cp2_pf": cp2 * 1e12, "cs1_pf": cs1 * 1e12, "ci1_pf": ci1 * 1e12,
        "cs2_pf": cs2 * 1e12, "cr2_pf": cr2 * 1e12, "ci2_pf": ci2 * 1e12,
        "noise_floor_v2_hz": noise["thermal"], "flicker_corner_hz": noise["corner"],
        "offset_mv": offset * 1e3,
        "noise_ktc_v2": ktc, "noise_thermal_v2": thermal, "noise_flicker_v2": flicker,
        "noise_inband_v2": ktc + thermal + flicker,
    }
    return parameters, figures


def summing_node(tau, gbw, integrating, others, name):
    """Summing-node capacitance that a single pole of time constant tau needs, beside the
    integrating capacitor and the others attached in the integrating phase."""
    beta = 1.0 / (2 * math.pi * gbw * tau)
    capacitance = max(integrating / beta - others, 0.0)
    if capacitance > 4 * others:
        raise BenchError(f"the {name} integrator's step ({tau * 1e9:.3g} ns) and GBW ({gbw / 1e6:.3g} MHz) "
                         f"give {capacitance * 1e12:.3g} pF at the summing node, more than four times its own capacitors")
    return capacitance


# SPECTRA
def amplitude_of(dbfs):
    return FULL_SCALE * 10 ** (dbfs / 20)


def dynamic_range(sweep):
    """Full scale over the input whose SNDR is 0 dB, from a line of slope 1 through the sweep."""
    points = [(level, sndr) for level, sndr in sweep
              if level <= LINE_DBFS and LINE_SNDR[0] <= sndr <= LINE_SNDR[1]]
    if len(points) < 3:
        raise BenchError(f"only {len(points)} sweep points lie on the noise-limited line "
                         f"({LINE_SNDR[0]} to {LINE_SNDR[1]} dB SNDR at {LINE_DBFS} dBFS or less)")
    return float(np.mean([sndr - level for level, sndr in points]))


def run_model(parameters, folder, jobs=2):
    folder = Path(folder)
    vvp = realnumber.build(parameters, folder)
    tone_hz = spectrum.coherent_frequency(TONE_HZ, RATE, TONE_SAMPLES)
    sweep_hz = spectrum.coherent_frequency(TONE_HZ, RATE, SWEEP_SAMPLES)
    runs = {"tone": (TONE_SAMPLES, amplitude_of(TONE_DBFS), round(tone_hz * TONE_SAMPLES / RATE))}
    for level in SWEEP_DBFS:
        runs[f"sweep_{-level}"] = (SWEEP_SAMPLES, amplitude_of(level), round(sweep_hz * SWEEP_SAMPLES / RATE))

    def one(name):
        samples, amplitude, cycles = runs[name]
        bits, printed = realnumber.run(vvp, folder / f"{name}.bits", samples, amplitude=amplitude, cycles=cycles)
        result = spectrum.analyse(spectrum.bits_to_levels(bits), RATE, BAND, signal_hz=cycles * RATE / samples)
        return name, result, printed

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, result, printed in pool.map(one, runs):
            results[name] = (result, printed)
    tone, printed = results["tone"]
    sweep = [(level, results[f"sweep_{-level}"][0]["sndr_db"]) for level in SWEEP_DBFS]
    return {"sndr_db": tone["sndr_db"], "sfdr_dbc": tone["sfdr_dbc"], "signal_dbfs": tone["signal_dbfs"],
            "signal_hz": tone["signal_hz"], "dr_db": dynamic_range(sweep),
            "peak1_v": printed["peak1_v"], "peak2_v": printed["peak2_v"]}, sweep


# COMMAND BENCH
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run through signoff")
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_TEMP"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="model runs at a time")
    arguments = parser.parse_args(argv)
    try:
        header, netlist, folder, temperature = environment()
        raw = blocks.simulate(header, netlist, folder / "blocks")
        parameters, figures = parameters_from(raw, temperature)
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print("noise_inband_v2 is an estimate from .noise and kT/C, as devices are silent in transient")
        results, sweep = run_model(parameters, folder / "model", arguments.jobs)
        for level, sndr in sweep:
            print(f"sweep at {level} dBFS: SNDR {sndr:.2f} dB")
        for name in ("sndr_db", "sfdr_dbc", "dr_db", "signal_dbfs", "signal_hz", "peak1_v", "peak2_v"):
            value = results[name]
            if not math.isfinite(value):
                raise BenchError(f"{name} is {value}")
            print(f"{name} = {value:.4f}")
    except (blocks.BlockError, fit.FitError, realnumber.ModelError, spectrum.SpectrumError,
            bitstream.BitstreamError, BenchError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
