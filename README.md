# mica-delta

mica-delta is a hard-macro, second-order, 1-bit, fully differential switched-capacitor
delta-sigma modulator for the always-on sensor ADC of a microcontroller on IHP SG13G2. It
samples at 256 kHz and converts a 1 kHz band (OSR 128) into a bitstream whose ones density
is (1 + Vin / 0.5 V) / 2. It runs from 1.08 to 1.32 V, -20 to 85 C, on sg13_lv devices
only. Both integrators use a bulk-driven OTA: the PMOS input pair is driven at its n-wells,
so the pair's headroom does not depend on its threshold, and the output stage uses
self-cascode devices for swing.

```
            Cs1 (1 pF)            Cs2 (0.25 pF)   Cr2 (0.125 pF)
 inp/inn ──/ ──||──┬── OTA1 ──┬──/ ──||──┬── OTA2 ──┬── comparator ── SR latch ── bit
           refp/refn  │  Ci1 4 pF │        │  Ci2 0.5 pF│      (phi1)            │
                      └───||──────┘        └───||───────┘                        │
                         ▲ p2d/p2n (bit selects refp or refn)  ◄─────────────────┘
 clk ── clockgen (phi1, phi2, early phases) ── every switch
 enable, rst_n ── sequencer ── bias_en (bias), rst_int (integrator reset), clk_en, ready
 bias: constant-gm beta multiplier, start-up, power-down, vgb from a replica of the pair
```

The loop is CIFB with b1 = a1 = 0.25, c1 = 0.5 and a2 = 0.25, so NTF = (1 - z^-1)^2. The
first integrator shares Cs1 between input and reference, so its input and feedback
coefficients match by construction. Every capacitor is an array of 125 fF cap_cmim units.

## Results

Every figure comes from the schematic (transistors with junction areas and estimated wire
loads); nothing is drawn yet. All come from one `signoff run signoff/mica_delta.toml` in a
fresh clone with an empty HOME, as CI runs it, on 24 December 2026 on 8 cores ("CI run"
below), except the power-down current, which that run did not measure. Figures are the
worst over the points listed.

| row | limit | figure | where |
|---|---|---|---|
| tone_typical | ≥ 70 dB | **not measured**: the 2,089-clock run stopped with 'timestep too small' at 3.62 ms (about 925 clocks) | tt, -6 dBFS at 375 Hz, 2048 bits |
| ones_density | ≤ 1.5 % | 0.00 % (64, 128 and 192 ones of 256) | tt, ss_cold, ff_hot; vin -0.25, 0, 0.25 V |
| ones_density_mismatch | ≤ 1.5 % | **not measured**: 14 samples give 0.00 % or 0.39 %, but samples 4 and 5 at vin = 0.25 V stopped with 'timestep too small' | tt, vin ±0.25 V, 8 samples |
| well_junction | ≤ 0.3 V | 0.058 V | tt, vin ±0.25 V (ss_cold 0.056 V, ff_hot 0.041 V) |
| input_switch | ≤ 50 uV | 7.8 uV | ss_cold (tt 4.5, ff_hot 6.4) |
| ota1_gain | ≥ 50 dB | 58.7 dB | ff_hot (tt 61.8, ss_cold 63.3) |
| ota1_phase_margin | ≥ 55 deg | 68.3 deg | ff_hot (tt 72.1, ss_cold 75.0) |
| ota1_cm_phase_margin | ≥ 55 deg | 64.7 deg | ff_hot (tt 69.0, ss_cold 71.2) |
| ota2_phase_margin | ≥ 55 deg | 90.0 deg | ff_hot (tt 90.3, ss_cold 90.4) |
| ota2_cm_phase_margin | ≥ 55 deg | 81.5 deg | ff_hot (tt 85.9, ss_cold 87.6) |
| bias_startup | ≤ 2 % | 0.00001 % | ff_hot (tt and ss_cold 0 %) |
| wake_bias | ≤ 2 % | 0.053 % | ss_cold (tt 0.0065 %, ff_hot 0.0007 %) |
| wake_common_mode | ≤ 10 mV | 4.0 mV | ss_cold (tt 0.49 mV, ff_hot 0.06 mV) |
| wake_well_junction (own row) | ≤ 0.3 V | 0.045 V | ss_cold (tt 0.026 V, ff_hot 0.011 V) |
| powerdown_current | ≤ 300 nA | **not measured** in the CI run ('timestep too small' at 113 us); 358 nA, missed, in a `signoff sim` of the same bench at reltol 1e-5 on 24 December (sequencer logic 276 nA, analog 83 nA) | ff_hot |
| active_power | ≤ 80 uW | 49.3 uW (logic 0.07 uW) | tt |
| sndr, dynamic_range, model_agreement | | not built: the model comes later | |
| sequencer_bench, sequencer_reset, flow_* | | not built: the logic's bench and flow come later | |

Other figures of the CI run: integrator swings at most 0.37 V (OTA1) and 0.22 V (OTA2)
differential at vin = ±0.25 V, 0.39 V and 0.26 V in the mismatch samples; first-stage output
0.33 V (ff_hot) to 0.41 V (ss_cold) with at least 61 mV of saturation margin; the pair's rest
reverse bias 0.031 to 0.053 V; the pair's in-band noise referred to the wells 7.2e-10 to
7.5e-10 V² (an estimate from .noise, as devices are silent in transient, against a budget of
1.2e-9 V²); bias and OTA supply current 40.7 uA at tt (startup bench).

### Run time

Whole-circuit transients are far over the plan's budget of 0.3 CPU-s a clock (finding R8).
In the CI run a 300-clock dc run took 690 to 830 s with eight runs sharing the eight cores,
2.3 to 2.8 s a clock. Most steps fall in the 30 ns after each clock edge, at about 5 Newton
iterations a step and about 1 ms of device evaluation an iteration for the PSP transistors.
The integration settings that got the runs through without 'timestep too small', and the
ones that did not, are in doc/failures.rst.

| bench | runs | time a run in the CI run |
|---|---|---|
| dc (300 clocks) | 9 corner and input points, 16 mismatch samples | 690 to 830 s |
| tone (2,089 clocks) | tt | stopped after about 37 min at 925 clocks |
| wake, power, powerdown (42 to 69 clocks, kit-cell sequencer) | one a corner | 15 to 27 min; powerdown stopped after 10 min |
| switch, startup, ota1, ota2 | every corner | under a minute |

The CI run took 71 minutes (4,247 s for the whole of `.ci/run`) against CI's aim of 30 minutes.
A whole tone would need about 85 minutes, so its run limit is now 45 minutes, which bounds a
whole run at about 80 minutes; the run has not been repeated with that limit. Both stand in
signoff/pending.

The step stays between 0.1 and 0.3 ns while any clock-generator node moves, so the clock
generator's cost follows how long its edges take to ripple through, not how fast each edge
is. It now makes each phase from one start NAND, one MIM-loaded node for the early lead and
one for the non-overlap, with the steered phases switching together with p2. The edges settle
within 17 ns of the clock at tt (28 ns before). The table compares it with the previous clock
generator, both on schematic runs of the clockgen bench (its own settings, 100 ns step limit,
four clocks counted):

| corner | non-overlap (ns) | early lead (ns) | time points a clock | power-down leakage (nA) |
|---|---|---|---|---|
| tt | 4.19 (3.71 before) | 5.15 (5.72) | 631 (753) | 0.32 (0.30) |
| ss_cold | 7.44 (6.19) | 8.10 (9.82) | 644 (771) | 0.03 (0.03) |
| ff_hot | 2.73 (2.60) | 3.71 (3.65) | 601 (721) | 10.99 (10.99) |

The figures are the smaller of the two phase ends. The clockgen bench is not a configured
bench, so these figures gate nothing. Its CPU time did not fall (13 to 17 s a run, either
design, on a loaded machine), because the 62 transistors cost more evaluation an iteration
than the 50 before and the bench holds little else.

The whole circuit gains less than the clock generator alone. We ran the dc bench once with
each clock generator at tt, vin = +0.25 V (ota extracted, the other blocks schematic, 300
clocks, on a loaded machine). Both gave a density error of 0 % and no decision errors. The
new one took 302 time points and 1,632 Newton iterations a clock against 336 and 1,806, and
10.3 CPU-s a clock against 10.7. The load of other runs inflates the CPU figures, so only
the ratio is meaningful.

## Blocks

| cell | file | ports |
|---|---|---|
| mica_delta | design/mica_delta.spice | vdd vss inp inn vcm refp refn clk enable rst_n bit ready |
| ota | design/ota.spice | vdd vss inp inn outp outn vcm ibias ibias_cm vgb |
| comparator | design/comparator.spice | vdd vss inp inn clk q qb |
| clockgen | design/clockgen.spice | vdd vss clk en d p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db p2n p2nb |
| bias | design/bias.spice | vdd vss en vcm iota1 iota2 icm1 icm2 vgb |
| tgate | design/tgate.spice | a b g gb vdd vss (parameters w, l) |
| sequencer | rtl/sequencer.sv | clk enable rst_n bias_en rst_int clk_en ready |

The references and vcm come from the bench: vcm = 0.6 V, refp = 0.85 V, refn = 0.35 V.
`enable` may change at any time. A low `enable` or `rst_n` clears the sequencer at once.
A rising `enable` starts the bias at once, and after a two-flop synchroniser the integrators
are held in reset until clock 8 and `ready` rises at clock 32.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog, Yosys,
GNU make, Python 3 and the `signoff` command, which judges every figure against the
specification's limits. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine (the Python packages of
`requirements.txt` are installed by the first make target that needs them):

```
make typical    # the whole modulator at tt: tone bench and its bitstream spectrum (doc/tone_spectrum_tt.png)
make test       # builds the sequencer, runs its Icarus testbench and the Python tests
```

The tone needs about 85 minutes at 2.4 CPU-s a clock and has not been run to its end yet (the
CI run's stopped with 'timestep too small' at 925 clocks), so no spectrum plot is committed and
`make typical` ends with an error.

`make signoff` runs `signoff run signoff/mica_delta.toml`, which is what CI runs, together
with `make test` (see `.ci/run`). `make sizing` regenerates the gm/ID and delay tables in
`sizing/tables/`.

## Layout of the repository

| folder | holds |
|---|---|
| design | one SPICE subcircuit a block, the top level and the generated capacitor arrays |
| rtl | the sequencer |
| benches | ngspice decks, the whole-circuit harness and the bitstream post script |
| model | bitstream reading, spectrum analysis, the ideal loop and the spectrum plot |
| sizing | gm/ID and delay table generators with their tables |
| flow | synthesis of the sequencer to kit cells and its SPICE writer |
| signoff | the configuration, the copied limits and the pending list |
| tests | pytest, the sequencer testbench |
| doc | design review, design failures, plots |
