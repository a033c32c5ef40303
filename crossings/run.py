#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SCHEMATIC = "crossings/crossings.toml"
DRAWN = "crossings/ota.toml"  # the drawn ota alone, extracted
BENCHES = {  # key: configuration, bench, block it stands for
    "ota1": (SCHEMATIC, "ota1", "ota (first integrator)"),
    "ota2": (SCHEMATIC, "ota2", "ota (second integrator)"),
    "startup": (SCHEMATIC, "startup", "bias"),
    "comparator": (SCHEMATIC, "comparator", "comparator, driven by the clock generator"),
    "switch": (SCHEMATIC, "switch", "tgate"),
    "ota1_drawn": (DRAWN, "ota1", "ota (first integrator), drawn and extracted"),
    "ota2_drawn": (DRAWN, "ota2", "ota (second integrator), drawn and extracted"),
}
CORNERS = {
    "ss_cold": "ss, 1.08 V, -20 C",
    "ff_low_hot": "ff, 1.08 V, 85 C",
    "ss_low_hot": "ss, 1.08 V, 85 C",
    "ss_cold_fast_passives": "ss, 1.08 V, -20 C, resistors and capacitors bcs",
    "ff_hot_slow_passives": "ff, 1.32 V, 85 C, resistors and capacitors wcs",
}
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")


def run(key, corner, out):
    config, bench, _ = BENCHES[key]
    folder = out / f"{bench}_{corner}{'_drawn' if config == DRAWN else ''}"
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(proc.stdout + proc.stderr)
    rows = [ROW.match(line).groups() for line in proc.stdout.splitlines() if ROW.match(line)]
    printed = [line for line in proc.stdout.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if proc.returncode == 0 and not rows and printed:
        figures = printed[0].split(": ", 1)[1]
        rows = [("(no row)", "printed" if "nan" not in figures else "gave nan", figures)]
    if proc.returncode != 0 or not rows:
        tail = (proc.stdout + proc.stderr).strip().splitlines()[-1:] or ["no output"]
        rows = [("(bench)", "did not run", f"exit {proc.returncode}: {tail[0]}")]
    return bench if config == SCHEMATIC else f"{bench} (drawn)", corner, rows


def table(results):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Corner",
        "     - Row",
        "     - Result",
    ]
    for bench, corner, rows in results:
        for name, status, detail in rows:
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {name}", f"     - {status}: {detail}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossing corners.")
    parser.add_argument("--jobs", type=int, default=2, help="benches at once, one core each")
    parser.add_argument("--out", default="build/crossings", help="run folder")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="only these benches")
    args = parser.parse_args()
    if args.jobs < 1:
        sys.exit("--jobs must be at least 1")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    benches = args.bench or list(BENCHES)
    cases = [(b, c) for b in benches for c in CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run(*case, out), cases))

    misses = [(b, c, r) for b, c, rows in results for r in rows if not r[1].startswith(("met", "printed"))]
    corners = "\n".join(f"- ``{name}``: {text}" for name, text in CORNERS.items())
    blocks = "\n".join(f"- ``{key}`` for {block}" for key, (_, _, block) in BENCHES.items() if key in benches)
    text = f"""Crossings
=========

Each block's shortest bench runs once at corners beyond the three that the specification locks,
from ``make crossings`` (``crossings/run.py``, configuration ``crossings/crossings.toml``). The
figures come from the schematic, as in the whole-circuit runs, and for the rows marked
drawn from the drawn ota extracted (``crossings/ota.toml``). These runs are outside CI; a bench with no row of its own prints its
figures.

Corners:

{corners}

Benches:

{blocks}

{len(misses)} of {sum(len(rows) for _, _, rows in results)} rows missed or did not run.

{table(results)}
"""
    Path(args.doc).write_text(text)
    for bench, corner, (name, status, detail) in misses:
        print(f"{bench} {corner} {name}: {status}: {detail}")
    print(f"wrote {args.doc}")


if __name__ == "__main__":
    main()
