# Sizing tables

The tables in `tables/` come from plain ngspice runs of the kit models (`cornerMOSlv.lib`, PSP 103 through OSDI) and are regenerated with:

```
python3 sizing/gmid.py      # gm/ID tables
python3 sizing/delay.py     # inverter and transmission-gate tables
```

Both take `--corner tt ss_cold ff_hot` (default all three) and write their runs under `build/sizing/`. The first line of every table names the command that wrote it.

| corner | models | vdd | temperature |
|---|---|---|---|
| tt | mos_tt | 1.2 V | 27 C |
| ss_cold | mos_ss | 1.08 V | -20 C |
| ff_hot | mos_ff | 1.32 V | 85 C |

## gm/ID tables

`gmid_nmos_CORNER.csv` and `gmid_pmos_CORNER.csv` hold one row per bias point of a single-finger device of W = 2 um with its junctions written out, swept in VGS from 0.1 V to vdd in 20 mV steps. Each curve is one combination of `l_um` (0.13, 0.5, 1, 2, 4), `vds` (0.1, 0.3, 0.6 V) and `vsb`.

For the PMOS every voltage is taken with the sign that makes it positive in normal operation, so `vgs` is VSG, `vds` is VSD and `vsb` is VBS (well above source). A negative PMOS `vsb` is a forward-biased well, which the bulk-driven pair can reach, and the tables go to -0.3 V for that reason. The NMOS `vsb` runs from 0 to 0.6 V.

| column | meaning |
|---|---|
| id_a | drain current of the 2 um device |
| gm_id, gmb_id | gm/ID and gmb/ID (1/V) |
| ic | inversion coefficient, ID over the specific current |
| id_w | drain current per um of width (A/um) |
| gds_w | output conductance per um of width (S/um) |
| gm_gds | intrinsic gain |
| ft_hz | gm / (2 pi Cgg), with overlap capacitance included (PSP `fug`) |
| vth | model threshold at that VSB and VDS (magnitude) |

To size a device, we pick gm/ID from the curve at the right L, VDS and VSB, read `id_w`, and divide the drain current by it to get W. gm/ID is the key to use. The inversion coefficient is derived from it and is only a guide, because the slope factor is taken from the weak-inversion peak of each curve and the specific current from the EKV relation over 0.3 < IC < 3. At L = 0.13 um velocity saturation makes it read high in strong inversion.

Note that long devices have the lower threshold in this kit (halo implants raise it at minimum length), so a 0.13 um device is not a good guide for the threshold of a 1 um one.

## Delay tables

`inverter_CORNER.csv` gives the 50% delays and 10 to 90% transition times of the kit inverters `sg13g2_inv_1` to `sg13g2_inv_8` (1x to 8x) into a load capacitor, driven by an input edge of 100 ps.

`tgate_ron_CORNER.csv` gives the on-resistance of `design/tgate.spice` against the input level from 0 to vdd, gate at vdd and gate bar at 0, for several widths at l = 0.13 um. `tgate_delay_CORNER.csv` gives the 50% delay and the time to settle within 0.1% when the input steps between 0.35 and 0.85 V with the gate on, into a load capacitor to ground. Both follow the cell as it stands, so they must be rerun when the cell changes.

## Tests

`python3 -m pytest sizing` runs the short tests of the crossing, settling, inversion-coefficient and raw-file helpers. The scripts stop with an error and a non-zero exit on an unknown corner, a missing ngspice or kit, a failed ngspice run, or output they cannot parse.
