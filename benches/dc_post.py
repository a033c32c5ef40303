#!/usr/bin/env python3
"""Ones density error of the dc bench's bitstream."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bitstream  # noqa: E402

PERIOD = 1 / 256e3
CLOCKS = 256


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vin = float(os.environ.get("SIGNOFF_VIN", "0"))
        bits = bitstream.bits_after_ready(folder / "bit.txt", vdd, CLOCKS, PERIOD)
    except (KeyError, ValueError) as error:
        sys.exit(f"dc_post: {error}")
    print(f"ones = {int(bits.sum())}")
    print(f"density_error_pct = {bitstream.density_error_pct(bits, vin):.4f}")


if __name__ == "__main__":
    main()
