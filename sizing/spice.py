"""Plain ngspice runs for the sizing tables."""

import concurrent.futures
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
BUILD = ROOT / "build" / "sizing"

CORNERS = {
    "tt": {"lib": "mos_tt", "vdd": 1.2, "temp": 27.0},
    "ss_cold": {"lib": "mos_ss", "vdd": 1.08, "temp": -20.0},
    "ff_hot": {"lib": "mos_ff", "vdd": 1.32, "temp": 85.0},
}

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
MAX_PARALLEL = 2


class SizingError(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def pick_corners(names):
    if not names or names == ["all"]:
        return list(CORNERS)
    for name in names:
        if name not in CORNERS:
            raise SizingError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    return names


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    kit = pathlib.Path(pdk_root) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise SizingError(f"kit models not found at {models}")
    return kit


def header(corner):
    kit = kit_root()
    setting = CORNERS[corner]
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return (f".lib {models} {setting['lib']}\n"
            f".temp {setting['temp']}\n"
            f".param vdd={setting['vdd']}\n")


def stdcells():
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def spiceinit():
    osdi_dir = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for name in OSDI:
        path = osdi_dir / name
        if not path.is_file():
            raise SizingError(f"OSDI model not found at {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def ngspice_binary():
    binary = shutil.which("ngspice")
    if binary is None:
        raise SizingError("ngspice is not on PATH")
    return binary


def _run_one(binary, folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run([binary, "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise SizingError(f"ngspice failed in {folder}: {detail}")
    raw = folder / "out.raw"
    if not raw.is_file():
        raise SizingError(f"ngspice wrote no out.raw in {folder}")
    return read_raw(raw)


def run_decks(jobs):
    """Run {name: deck} two at a time, each in build/sizing/NAME, and return {name: vectors}."""
    binary = ngspice_binary()
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        futures = {pool.submit(_run_one, binary, BUILD / name, deck): name
                   for name, deck in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


def read_raw(path):
    """Read an ASCII raw file into {vector name: array}, one plot only."""
    lines = path.read_text(errors="replace").splitlines()
    count_vars = count_points = None
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count_vars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            count_points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for offset in range(count_vars):
                fields = lines[index + 1 + offset].split()
                name = fields[1].lower()
                # ngspice wraps some device parameters as v(@...) or i(@...)
                if name[1:3] == "(@" and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
            index += count_vars
        elif line.startswith("Values:"):
            index += 1
            break
        index += 1
    if count_vars is None or count_points is None or len(names) != count_vars:
        raise SizingError(f"{path} is not an ASCII raw file")
    tokens = " ".join(lines[index:]).split()
    expected = count_points * (count_vars + 1)
    if len(tokens) < expected:
        raise SizingError(f"{path} is truncated ({len(tokens)} of {expected} values)")
    table = np.array(tokens[:expected], dtype=float).reshape(count_points, count_vars + 1)
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def vector(vectors, name):
    key = name.lower()
    if key not in vectors:
        raise SizingError(f"vector {name} missing from ngspice output")
    return vectors[key]


def write_table(path, command, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(_format(value) for value in row) + "\n")


def _format(value):
    if isinstance(value, str):
        return value
    if value != value:
        return "nan"
    return f"{value:.5g}"
