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

RESULTS_TABLE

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
