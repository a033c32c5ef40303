#!/usr/bin/env python3
"""Figures of a whole-circuit run: ones density (dc) or SNDR and SFDR (tone), and decision errors."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bitstream, decisions, spectrum  # noqa: E402

RATE = 256e3
PERIOD = 1 / RATE
BAND = 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["dc", "tone"])
    parser.add_argument("--clocks", type=int, default=256, help="bits read after ready")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        judged = decisions.judge_file(folder / "decide.txt", vdd, PERIOD)
        bits = bitstream.bits_after_ready(folder / "bit.txt", vdd, arguments.clocks, PERIOD)
        np.savetxt(folder / "bits.txt", bits[None, :], fmt="%d", delimiter="")
        print(f"ones = {int(bits.sum())}")
        if arguments.mode == "dc":
            vin = float(os.environ.get("SIGNOFF_VIN", "0"))
            print(f"density_error_pct = {bitstream.density_error_pct(bits, vin):.4f}")
        else:
            result = spectrum.analyse(spectrum.bits_to_levels(bits), RATE, BAND)
            for name in ("sndr_db", "sfdr_dbc", "signal_dbfs"):
                print(f"{name} = {result[name]:.3f}")
            print(f"signal_hz = {result['signal_hz']:.3f}")

        for name in ("decision_errors", "decisions", "decisions_near"):
            print(f"{name} = {judged[name]}")
    except KeyError as error:
        sys.exit(f"bitstream_post: {error} is not set")
    except (ValueError, OSError) as error:
        sys.exit(f"bitstream_post: {error}")


if __name__ == "__main__":
    main()
