#!/usr/bin/env python3
"""Plot the Hann-windowed spectrum of a bitstream file (one line of 0 and 1)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bitstream, spectrum  # noqa: E402

RATE = 256e3
BAND = 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bits", help="bitstream file written by benches/bitstream_post.py")
    parser.add_argument("png")
    parser.add_argument("--title", default="tone bench, tt, schematic")
    arguments = parser.parse_args()

    try:
        bits = bitstream.parse_bits(Path(arguments.bits).read_text())
        levels = spectrum.bits_to_levels(bits)
        result = spectrum.analyse(levels, RATE, BAND)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_spectrum: {error}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum.power_spectrum(levels)
    full_scale = spectrum.full_scale_power(len(levels))
    frequency = np.arange(power.size) * RATE / len(levels)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.8)
    axes.axvline(BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-160, 5)
    axes.set_title(f"{arguments.title}: {len(bits)} samples, SNDR {result['sndr_db']:.1f} dB")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"wrote {arguments.png}: SNDR {result['sndr_db']:.2f} dB, SFDR {result['sfdr_dbc']:.2f} dBc")


if __name__ == "__main__":
    main()
