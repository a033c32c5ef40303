#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at each corner."""

import argparse
import math
import sys

import numpy as np

import spice

LENGTHS_UM = [0.13, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 2.0
VDS = [0.1, 0.3, 0.6]
VSB = {"nmos": [0.0, 0.3, 0.6], "pmos": [-0.3, -0.15, 0.0, 0.3, 0.6]}
VGS_STEP = 0.02
COLUMNS = ["l_um", "vds", "vsb", "vgs", "id_a", "gm_id", "ic", "id_w", "gmb_id",
           "gds_w", "gm_gds", "ft_hz", "vth"]
OP_PARAMETERS = ["ids", "gm", "gmb", "gds", "fug", "vth"]
BOLTZMANN_OVER_Q = 8.617333e-5


def curves(device):
    return [(length, vds, vsb) for length in LENGTHS_UM for vds in VDS for vsb in VSB[device]]


def deck(device, corner):
    vdd = spice.CORNERS[corner]["vdd"]
    # PMOS nodes are the NMOS ones mirrored about the grounded source, so the
    # table keeps one sign convention (vgs = vsg, vds = vsd, vsb = vbs for the PMOS).
    sign = 1 if device == "nmos" else -1
    lines = [f"gm/ID sweep sg13_lv_{device} {corner}", spice.header(corner)]
    lines.append("vgate g 0 dc 0")
    for index, vds in enumerate(VDS):
        lines.append(f"vdrain{index} d{index} 0 dc {sign * vds}")
    for index, vsb in enumerate(VSB[device]):
        lines.append(f"vbulk{index} b{index} 0 dc {-sign * vsb}")
    width = WIDTH_UM
    saves = []
    for number, (length, vds, vsb) in enumerate(curves(device)):
        drain = f"d{VDS.index(vds)}"
        bulk = f"b{VSB[device].index(vsb)}"
        area = width * 0.34
        perimeter = 2 * width + 0.68
        lines.append(f"xm{number} {drain} g 0 {bulk} sg13_lv_{device} w={width}u l={length}u "
                     f"ad={area:.4f}p as={area:.4f}p pd={perimeter:.3f}u ps={perimeter:.3f}u")
        inner = f"@n.xm{number}.nsg13_lv_{device}"
        saves += [f"{inner}[{name}]" for name in OP_PARAMETERS]
    stop = sign * vdd
    step = sign * VGS_STEP
    lines += [".control", "set filetype=ascii", "save v(g) " + " ".join(saves),
              f"dc vgate 0 {stop:.3f} {step:.3f}", "write out.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inversion_coefficient(drain_current, gm_id, thermal_voltage):
    # Slope factor from the weak-inversion peak of gm/ID, then the specific
    # current from the EKV gm/ID relation over moderate inversion.
    slope = 1.0 / (thermal_voltage * np.nanmax(gm_id))
    ratio = np.clip(gm_id * slope * thermal_voltage, 1e-6, 1.0)
    coefficient = ((2.0 / ratio - 1.0) ** 2 - 1.0) / 4.0
    moderate = (coefficient > 0.3) & (coefficient < 3.0)
    if not moderate.any():
        return np.full_like(drain_current, np.nan)
    specific = np.median(drain_current[moderate] / coefficient[moderate])
    return drain_current / specific


def rows_for(device, corner, vectors):
    sign = 1 if device == "nmos" else -1
    temp = spice.CORNERS[corner]["temp"]
    thermal_voltage = BOLTZMANN_OVER_Q * (temp + 273.15)
    sweep = sign * spice.vector(vectors, "v(g)")
    rows = []
    for number, (length, vds, vsb) in enumerate(curves(device)):
        inner = f"@n.xm{number}.nsg13_lv_{device}"
        values = {name: spice.vector(vectors, f"{inner}[{name}]") for name in OP_PARAMETERS}
        drain_current = np.abs(values["ids"])
        gm = np.abs(values["gm"])
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = gm / drain_current
            gmb_id = np.abs(values["gmb"]) / drain_current
            gm_gds = gm / np.abs(values["gds"])
        coefficient = inversion_coefficient(drain_current, gm_id, thermal_voltage)
        for point in range(len(sweep)):
            if sweep[point] < 0.1 - 1e-9:
                continue
            rows.append([length, vds, vsb, round(float(sweep[point]), 4), drain_current[point],
                         gm_id[point], coefficient[point], drain_current[point] / WIDTH_UM,
                         gmb_id[point], abs(values["gds"][point]) / WIDTH_UM, gm_gds[point],
                         values["fug"][point], abs(values["vth"][point])])
    if not rows or not np.isfinite([row[5] for row in rows]).all():
        raise spice.SizingError(f"{device} {corner}: gm/ID is not finite over the sweep")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=["all"],
                        help="corners to run (tt ss_cold ff_hot, or all)")
    parser.add_argument("--device", nargs="+", default=["nmos", "pmos"], choices=["nmos", "pmos"])
    arguments = parser.parse_args()
    try:
        corners = spice.pick_corners(arguments.corner)
        jobs = {f"gmid_{device}_{corner}": deck(device, corner)
                for device in arguments.device for corner in corners}
        results = spice.run_decks(jobs)
        command = "python3 sizing/gmid.py " + " ".join(sys.argv[1:])
        for device in arguments.device:
            for corner in corners:
                rows = rows_for(device, corner, results[f"gmid_{device}_{corner}"])
                path = spice.TABLES / f"gmid_{device}_{corner}.csv"
                spice.write_table(path, command.strip(), COLUMNS, rows)
                print(f"wrote {path.relative_to(spice.ROOT)} ({len(rows)} rows)")
    except spice.SizingError as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
