"""Builds and runs the real-number SystemVerilog model of the loop in Icarus."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model import bitstream

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "mica_delta_model.sv",
           ROOT / "model" / "integrator.sv", ROOT / "model" / "comparator_model.sv",
           ROOT / "rtl" / "sequencer.sv"]
KIT_CELLS = ("sg13g2_lgcp_1", "sg13g2_nand2_1", "sg13g2_and2_1")  # instantiated in rtl/sequencer.sv

# name in the parameter set, macro of the testbench
PARAMETERS = {
    "ideal": "MODEL_IDEAL", "cs1": "MODEL_CS1", "ci1": "MODEL_CI1", "cs2": "MODEL_CS2",
    "cr2": "MODEL_CR2", "ci2": "MODEL_CI2", "cp1": "MODEL_CP1", "cp2": "MODEL_CP2",
    "gain": "MODEL_GAIN", "cubic": "MODEL_CUBIC", "gbw1": "MODEL_GBW1", "gbw2": "MODEL_GBW2",
    "vlin": "MODEL_VLIN", "slew1": "MODEL_SLEW1", "slew2": "MODEL_SLEW2",
    "clip_high": "MODEL_CLIP_HIGH", "clip_low": "MODEL_CLIP_LOW", "thermal1": "MODEL_THERMAL1",
    "thermal2": "MODEL_THERMAL2", "flicker": "MODEL_FLICKER", "offset": "MODEL_OFFSET",
    "temperature": "MODEL_TEMPERATURE", "seed": "MODEL_SEED",
}

# Every impairment off: the loop coefficients alone, as model/loop.py
IDEAL = {"ideal": 1, "cs1": 1e-12, "ci1": 4e-12, "cs2": 0.25e-12, "cr2": 0.125e-12, "ci2": 0.5e-12,
         "cp1": 0.0, "cp2": 0.0, "gain": 1e9, "cubic": 0.0, "gbw1": 1e12, "gbw2": 1e12, "vlin": 1e3,
         "slew1": 1e15, "slew2": 1e15,
         "clip_high": 1e3, "clip_low": -1e3, "thermal1": 0.0, "thermal2": 0.0, "flicker": 0.0,
         "offset": 0.0, "temperature": 27.0, "seed": 1}


class ModelError(RuntimeError):
    """The model cannot be built or run, or its output cannot be read."""


def kit_cells(folder):
    """The kit cells that the sequencer instantiates, copied for Icarus.

    Icarus cannot compile the whole of the kit's Verilog, so the cells are cut out of it.
    """
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    source, primitives = kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"
    if not source.is_file() or not primitives.is_file():
        raise ModelError(f"the kit's Verilog is not at {kit} (PDK_ROOT)")
    text = source.read_text()
    modules = []
    for name in KIT_CELLS:
        match = re.search(rf"^module {name} .*?^endmodule", text, re.M | re.S)
        if match is None:
            raise ModelError(f"{source}: no module {name}")
        modules.append(match.group(0))
    cell = Path(folder) / "kit_cells.v"
    cell.write_text("`timescale 1ns/10ps\n" + "\n".join(modules) + "\n")
    return [cell, primitives]


def write_parameters(parameters, folder):
    missing = sorted(set(PARAMETERS) - set(parameters))
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    lines = ["// Written by model/realnumber.py for one model build; do not edit."]
    for name, macro in PARAMETERS.items():
        value = parameters[name]
        if name == "ideal":
            text = "1'b1" if value else "1'b0"
        elif name == "seed":
            text = str(int(value))
        else:
            value = float(value)
            if not np.isfinite(value):
                raise ModelError(f"model parameter {name} is {value}")
            text = f"{value:.17g}"
            if "." not in text and "e" not in text and "n" not in text:
                text += ".0"
        lines.append(f"`define {macro} {text}")
    path = Path(folder) / "model_parameters.svh"
    path.write_text("\n".join(lines) + "\n")
    return path


def build(parameters, folder):
    """Compile the model with one parameter set; returns the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(parameters, folder)
    output = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(output)]
    command += [str(path) for path in SOURCES + kit_cells(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise ModelError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:400]}")
    return output


def start(vvp, bits_file, samples, amplitude=0.0, cycles=0, dc=0.0, stimulus=None):
    """Start one model run; the bits go to bits_file."""
    command = ["vvp", "-n", str(vvp), f"+samples={int(samples)}", f"+bits={bits_file}"]
    if stimulus is not None:
        command.append(f"+stimulus={stimulus}")
    else:
        command += [f"+amplitude={amplitude:.17g}", f"+cycles={int(cycles)}", f"+dc={dc:.17g}"]
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(process, bits_file, samples):
    """Wait for a run; returns its bits and the figures that the testbench printed."""
    output, _ = process.communicate()
    if process.returncode != 0 or "$finish called" not in output:
        raise ModelError(f"model run failed (exit {process.returncode}): {output.strip()[-400:]}")
    figures = dict(re.findall(r"^model_tb: (\w+) = (\S+)", output, re.M))
    if figures.get("samples") != str(samples):
        raise ModelError(f"model run wrote {figures.get('samples')} samples, {samples} asked for")
    path = Path(bits_file)
    if not path.is_file():
        raise ModelError(f"{path}: the model wrote no bits")
    bits = bitstream.parse_bits(path.read_text())
    if bits.size != samples:
        raise ModelError(f"{path}: {bits.size} bits, {samples} expected (truncated)")
    return bits, {name: float(value) for name, value in figures.items()}


def run(vvp, bits_file, samples, **stimulus):
    return finish(start(vvp, bits_file, samples, **stimulus), bits_file, samples)


def ones_density(parameters, vin, clocks, folder, skip=0):
    """Ones density of the model at a DC input (V, differential) over clocks bits.

    The bits are counted from skip clocks after the integrators' release (ready rises 24
    clocks after it).
    """
    vvp = build(parameters, folder)
    bits, _ = run(vvp, Path(folder) / "density_bits.txt", clocks + skip, dc=vin)
    return float(np.mean(bits[skip:]))


def main(argv=None):
    import argparse
    import json
    import sys

    parser = argparse.ArgumentParser(description="Ones density of the loop model at a DC input.")
    parser.add_argument("parameters", help="parameters.json written by the model bench")
    parser.add_argument("--vin", type=float, required=True, help="differential input, V")
    parser.add_argument("--clocks", type=int, default=256)
    parser.add_argument("--skip", type=int, default=24, help="clocks from the release to the first counted bit")
    parser.add_argument("--folder", default="build/model_density")
    arguments = parser.parse_args(argv)
    try:
        parameters = json.loads(Path(arguments.parameters).read_text())
        density = ones_density(parameters, arguments.vin, arguments.clocks, arguments.folder, arguments.skip)
    except (OSError, ValueError, ModelError, bitstream.BitstreamError) as error:
        print(f"realnumber: {error}", file=sys.stderr)
        return 1
    print(f"ones_density = {density:.6f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
