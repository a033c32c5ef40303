#!/usr/bin/env python3
"""Datasheet plots from signoff run folders."""

import argparse
import datetime
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, bitstream, realnumber, spectrum  # noqa: E402

WIDTH, HEIGHT, DPI = 7.5, 3.6, 100   # 750 px wide
PERIOD = 1 / bench.RATE
DENSITY_LIMIT_PCT = 1.5
DENSITY_INPUTS = [-0.4, -0.3, -0.25, -0.2, -0.1, 0.0, 0.1, 0.2, 0.25, 0.3, 0.4]
DENSITY_CLOCKS = 256
DENSITY_SKIP = 24
WAKE_ENABLE = 5e-6
WAKE_READ = 25e-6


class PlotError(RuntimeError):
    pass


# RUN FOLDERS
def bench_folder(run, name):
    """The one folder of bench name in a signoff sim run folder, and its corner label."""
    folders = sorted(path for path in (Path(run) / "spec" / name).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise PlotError(f"{run}: {len(folders)} folders of bench {name}, one expected")
    return folders[0], folders[0].name


def log_of(folder):
    """The log of a deck bench (run.log) or of a command bench (command.log)."""
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise PlotError(f"{folder}: no run.log or command.log")


def run_label(folder, bench_name, corner, source):
    log = log_of(folder)
    day = datetime.date.fromtimestamp(log.stat().st_mtime)
    return f"{bench_name} bench, {corner}, signoff sim of {day:%d %b %Y} ({source})"


def printed(folder, name):
    """A figure as the run printed it, from its log or its post script's."""
    logs = [log_of(folder)] + [folder / "post.log"] * (folder / "post.log").is_file()
    found = []
    for log in logs:
        found += re.findall(rf"^{name} = (\S+)\s*$", log.read_text(errors="replace"), re.M)
    if not found:
        raise PlotError(f"{', '.join(map(str, logs))}: {name} was not printed")
    return float(found[-1])


def agree(name, recomputed, logged, tolerance):
    if not abs(recomputed - logged) <= tolerance:
        raise PlotError(f"{name} recomputed as {recomputed:.4f} against {logged:.4f} printed by the run")


# FIGURES
def figure_axes(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH, HEIGHT * (1 if rows == 1 else 0.75 * rows)),
                                dpi=DPI, sharex=True)
    return plt, figure, axes


def save(plt, figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    size = Path(png).stat().st_size
    print(f"wrote {png} ({size // 1024} kB)")


def spectrum_plot(run, png):
    folder, corner = bench_folder(run, "model")
    bits = bitstream.parse_bits((folder / "model" / "tone.bits").read_text())
    if bits.size != bench.TONE_SAMPLES:
        raise PlotError(f"tone.bits holds {bits.size} bits, {bench.TONE_SAMPLES} expected")
    levels = spectrum.bits_to_levels(bits)
    signal_hz = spectrum.coherent_frequency(bench.TONE_HZ, bench.RATE, bench.TONE_SAMPLES)
    result = spectrum.analyse(levels, bench.RATE, bench.BAND, signal_hz=signal_hz)
    agree("sndr_db", result["sndr_db"], printed(folder, "sndr_db"), 0.01)
    agree("sfdr_dbc", result["sfdr_dbc"], printed(folder, "sfdr_dbc"), 0.01)

    power = spectrum.power_spectrum(levels) / spectrum.full_scale_power(bits.size)
    frequency = np.arange(power.size) * bench.RATE / bits.size
    plt, figure, axes = figure_axes()
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axes.axvline(bench.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(frequency[1], bench.RATE / 2)
    axes.set_ylim(-170, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.text(0.02, 0.05, f"{bench.TONE_DBFS:g} dBFS at {result['signal_hz']:.1f} Hz, "
              f"{bits.size} samples, Hann\nSNDR {result['sndr_db']:.1f} dB, SFDR {result['sfdr_dbc']:.1f} dBc "
              f"in {bench.BAND / 1e3:g} kHz", transform=axes.transAxes, fontsize=8)
    axes.set_title(run_label(folder, "model", corner, "model"), fontsize=10)
    save(plt, figure, png)


def sweep_plot(run, png):
    folder, corner = bench_folder(run, "model")
    signal_hz = spectrum.coherent_frequency(bench.TONE_HZ, bench.RATE, bench.SWEEP_SAMPLES)
    sweep = []
    for level in bench.SWEEP_DBFS:
        bits = bitstream.parse_bits((folder / "model" / f"sweep_{-level}.bits").read_text())
        if bits.size != bench.SWEEP_SAMPLES:
            raise PlotError(f"sweep_{-level}.bits holds {bits.size} bits, {bench.SWEEP_SAMPLES} expected")
        result = spectrum.analyse(spectrum.bits_to_levels(bits), bench.RATE, bench.BAND, signal_hz=signal_hz)
        sweep.append((level, result["sndr_db"]))
    dynamic_range = bench.dynamic_range(sweep)
    agree("dr_db", dynamic_range, printed(folder, "dr_db"), 0.01)

    levels = np.array([level for level, _ in sweep], dtype=float)
    sndr = np.array([value for _, value in sweep])
    line = np.array([-dynamic_range, 0.0])
    plt, figure, axes = figure_axes()
    axes.plot(levels, sndr, "o-", markersize=4, linewidth=1.0, label="SNDR")
    axes.plot(line, line + dynamic_range, "--", color="grey", linewidth=0.8,
              label=f"noise-limited line, DR {dynamic_range:.1f} dB")
    axes.set_xlim(-105, 0)
    axes.set_ylim(-20, 90)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(run_label(folder, "model", corner, "model"), fontsize=10)
    save(plt, figure, png)


def model_densities(parameters_file, folder):
    import json
    parameters = json.loads(Path(parameters_file).read_text())
    vvp = realnumber.build(parameters, folder)
    densities = []
    for vin in DENSITY_INPUTS:
        bits, _ = realnumber.run(vvp, Path(folder) / f"density_{vin:+.2f}.bits", DENSITY_CLOCKS + DENSITY_SKIP, dc=vin)
        densities.append(float(np.mean(bits[DENSITY_SKIP:])))
    return np.array(densities)


def transistor_density(run):
    folder, corner = bench_folder(run, "dc")
    match = re.search(r"vin_([-+0-9.]+)$", corner)
    if match is None:
        raise PlotError(f"{folder}: no input in the folder's name")
    vin = float(match.group(1))
    bits = bitstream.parse_bits((folder / "bits.txt").read_text())
    if bits.size != DENSITY_CLOCKS:
        raise PlotError(f"{folder / 'bits.txt'}: {bits.size} bits, {DENSITY_CLOCKS} expected")
    error = (float(np.mean(bits)) - bitstream.ideal_density(vin)) * 100
    agree("density_error_pct", abs(error), printed(folder, "density_error_pct"), 1e-3)
    return vin, error, folder, corner.split("_vin")[0]


def density_plot(model_runs, dc_runs, png, work):
    plt, figure, axes = figure_axes()
    inputs = np.array(DENSITY_INPUTS)
    labels = []
    for run in model_runs:
        folder, corner = bench_folder(run, "model")
        densities = model_densities(folder / "parameters.json", Path(work) / corner)
        error = (densities - bitstream.ideal_density(inputs)) * 100
        for vin, value in zip(inputs, error):
            print(f"model {corner}: vin {vin:+.2f} V, density error {value:+.3f} %")
        axes.plot(inputs, error, "o-", markersize=4, linewidth=1.0, label=f"model, {corner} parameters")
        labels.append(run_label(folder, "model", corner, "model"))
    for run in dc_runs:
        vin, error, folder, corner = transistor_density(run)
        print(f"schematic {corner}: vin {vin:+.2f} V, density error {error:+.3f} %")
        axes.plot([vin], [error], "s", markersize=7, markerfacecolor="none", markeredgewidth=1.5,
                  label=f"transistors, {corner}, vin {vin:+.2f} V (schematic)")
        labels.append(run_label(folder, "dc", corner, "schematic"))
    for limit in (DENSITY_LIMIT_PCT, -DENSITY_LIMIT_PCT):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(-2.5, 2.5)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel(f"ones density - ideal (%), {DENSITY_CLOCKS} clocks")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title("\n".join(labels), fontsize=9)
    save(plt, figure, png)


def wake_plot(run, png):
    folder, corner = bench_folder(run, "wake")
    path = folder / "wake_wave.txt"
    columns = {}
    for index, name in enumerate(["cm1", "cm2", "iota1", "icm1", "ota1_m9", "ready"], 1):
        columns[name] = bitstream.read_waveform(path, column=index)
    time = columns["cm1"][0]
    if time[-1] < WAKE_READ:
        raise PlotError(f"{path}: the run ends at {time[-1]:.3g} s")
    stop = re.search(r"Timestep too small; time = (\S+),", log_of(folder).read_text(errors="replace"))
    if stop:
        outcome = f"stopped with 'timestep too small' at {float(stop.group(1)) * 1e6:.2f} us, so no figure"
    else:
        outcome = (f"bias {printed(folder, 'bias_settle_pct'):.3f} %, "
                   f"common mode {printed(folder, 'cm_settle_mv'):.4f} mV")

    plt, figure, (currents, levels) = figure_axes(rows=2)
    for name, label in (("iota1", "bias, OTA1 tail mirror"), ("icm1", "bias, OTA1 CMFB mirror"),
                        ("ota1_m9", "OTA1 second stage (xm9)")):
        currents.plot(columns[name][0] * 1e6, columns[name][1] * 1e6, linewidth=0.9, label=label)
    currents.set_ylabel("current (uA)")
    currents.legend(loc="lower right", fontsize=7)
    levels.plot(time * 1e6, columns["cm1"][1], linewidth=0.9, label="OTA1 output common mode")
    levels.plot(time * 1e6, columns["cm2"][1], linewidth=0.9, label="OTA2 output common mode")
    levels.plot(columns["ready"][0] * 1e6, columns["ready"][1], linewidth=0.9, color="grey", label="ready")
    levels.set_ylabel("voltage (V)")
    levels.set_xlabel("time (us)")
    levels.legend(loc="center right", fontsize=7)
    for axes in (currents, levels):
        axes.axvline(WAKE_ENABLE * 1e6, color="black", linestyle=":", linewidth=0.8)
        axes.axvline(WAKE_READ * 1e6, color="black", linestyle="--", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
    currents.set_title(run_label(folder, "wake", corner, "schematic")
                       + f"\nenable at {WAKE_ENABLE * 1e6:g} us, read at {WAKE_READ * 1e6:g} us; {outcome}",
                       fontsize=9)
    save(plt, figure, png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("spectrum", "sweep", "wake"):
        command = commands.add_parser(name)
        command.add_argument("run", help="signoff sim run folder")
        command.add_argument("png")
    command = commands.add_parser("density")
    command.add_argument("png")
    command.add_argument("--model", action="append", default=[], help="model bench run folder")
    command.add_argument("--dc", action="append", default=[], help="dc bench run folder")
    command.add_argument("--work", default="build/plots/density", help="folder for the model's runs")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "spectrum":
            spectrum_plot(arguments.run, arguments.png)
        elif arguments.command == "sweep":
            sweep_plot(arguments.run, arguments.png)
        elif arguments.command == "wake":
            wake_plot(arguments.run, arguments.png)
        else:
            if not arguments.model:
                raise PlotError("no model run given")
            density_plot(arguments.model, arguments.dc, arguments.png, arguments.work)
    except (PlotError, OSError, ValueError, realnumber.ModelError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
