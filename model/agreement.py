#!/usr/bin/env python3
"""Agreement bench: the loop model's ones density against the transistors' on the dc deck."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, bitstream, blocks, decisions, fit, realnumber  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DC_DECK = ROOT / "benches" / "dc.sp"
PERIOD = 1 / 256e3
CLOCKS = 256
# The model's first bit is the decision at the integrators' release, 24 clocks before ready
# rises, and the dc bench counts from the second decision after the one at ready's edge.
MODEL_SKIP = 26
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
STOP = re.compile(r"timestep too small; time = (\S+?),", re.I)


class AgreementError(RuntimeError):
    pass


# DECK
def subcircuits(path):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(), re.M | re.I)}


def kit_folder():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise AgreementError("PDK_ROOT is not set")
    return Path(kit).resolve()


def resolve(path, provided, folder):
    """The lines of a deck file with its includes written out in place, as signoff runs it.

    The kit's own files are dropped, since signoff's netlist carries the kit cells of the
    bench, and so is every subcircuit that the netlist provides. A build product named from
    $ROOT is linked into the run folder, because d_cosim takes its path as one short string.
    """
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no such deck")
    kit = kit_folder()
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            skipping = keyword != ".ends"
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in provided:
            skipping = True
            continue
        if keyword in (".lib", ".temp", ".end"):
            continue
        if keyword == ".include":
            if len(words) < 2:
                raise AgreementError(f"{path}: an .include names no file")
            target = Path(os.path.expandvars(words[1].strip("'\"")))
            if not target.is_absolute():
                target = path.parent / target
            target = target.resolve()
            if target.is_relative_to(kit):
                continue
            if not target.is_file():
                raise AgreementError(f"{path}: included file {words[1]} not found")
            lines += resolve(target, provided, folder)
            continue
        lines.append(link_products(line, folder))
    if skipping:
        raise AgreementError(f"{path}: a subcircuit has no .ends")
    return lines


def link_products(line, folder):
    def linked(match):
        target = ROOT / match.group(1)
        if not target.is_file():
            raise AgreementError(f"{target} is not built (make rtl)")
        link = Path(folder) / target.name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
        return f"./{target.name}"
    return re.sub(r"\$ROOT/([^\"'\s\]]+)", linked, line)


def dc_deck(header, netlist, folder, deck=DC_DECK):
    """The dc deck at the corner: header, cells, the deck and the corner's parameters last."""
    body = resolve(deck, subcircuits(netlist), folder)
    if not body[1:]:
        raise AgreementError(f"{deck}: no circuit")
    parameters = [line for line in Path(header).read_text().splitlines()
                  if line.lower().startswith(".param")]
    lines = [f"agreement, transistors: {body[0]}", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}"] + body[1:] + parameters + [".end"]
    return "\n".join(lines) + "\n"


# TRANSISTOR RUN
def spiceinit():
    lines = list(SPICEINIT)
    osdi = kit_folder() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    for name in blocks.OSDI:
        if not (osdi / name).is_file():
            raise AgreementError(f"OSDI model {osdi / name} not found (PDK_ROOT)")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def check_log(path, code):
    """Any error, a stopped transient or a non-zero exit fails the run."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no log")
    text = path.read_text(errors="replace")
    stop = STOP.search(text)
    if stop:
        raise AgreementError(f"{path}: the transient stopped with 'timestep too small' at {stop.group(1)} s")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if (lowered.startswith(("error", "fatal")) or "simulation(s) aborted" in lowered
                or "no such vector" in lowered):
            raise AgreementError(f"{path}: ngspice failed: {line.strip()[:200]}")
    if code != 0:
        raise AgreementError(f"{path}: ngspice exit code {code}")


def transistor_density(folder, vdd):
    """Ones density and decision counts of a finished dc run, read as the dc bench reads them."""
    folder = Path(folder)
    bits = bitstream.bits_after_ready(folder / "bit.txt", vdd, CLOCKS, PERIOD)
    judged = decisions.judge_file(folder / "decide.txt", vdd, PERIOD)
    return float(np.mean(bits)), judged


def run_transistors(header, netlist, folder, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(dc_deck(header, netlist, folder))
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    check_log(folder / "run.log", code)
    return transistor_density(folder, vdd)


# AGREEMENT
def density_delta_pct(model, transistors):
    for name, value in (("model", model), ("transistor", transistors)):
        if not (isinstance(value, (int, float)) and 0 <= value <= 1):
            raise AgreementError(f"the {name} ones density reads {value}")
    return abs(model - transistors) * 100


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise AgreementError(f"{name} not set: run through signoff")
    try:
        number = float(value)
    except ValueError:
        raise AgreementError(f"{name} reads {value!r}") from None
    if not math.isfinite(number):
        raise AgreementError(f"{name} reads {value!r}")
    return number


def main(argv=None):
    try:
        header, netlist, folder, temperature = bench.environment()
        vdd, vin = setting("SIGNOFF_VDD"), setting("SIGNOFF_VIN")

        # MODEL
        raw = blocks.simulate(header, netlist, folder / "blocks")
        parameters, _ = bench.parameters_from(raw, temperature)
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        model = realnumber.ones_density(parameters, vin, CLOCKS, folder / "model", skip=MODEL_SKIP)

        # TRANSISTORS
        transistors, judged = run_transistors(header, netlist, folder / "transistors", vdd)

        delta = density_delta_pct(model, transistors)
        print(f"model_density = {model:.6f}")
        print(f"transistor_density = {transistors:.6f}")
        print(f"transistor_decision_errors = {judged['decision_errors']}")
        print(f"density_delta_pct = {delta:.4f}")
    except (AgreementError, bench.BenchError, blocks.BlockError, fit.FitError, realnumber.ModelError,
            bitstream.BitstreamError, decisions.DecisionError, OSError, ValueError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
