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

The datasheet for designers using the macro is `doc/datasheet.rst`; `make plots` redraws its plots.

## Results

The whole-circuit figures come from the schematic: transistors with junction areas, the
ota's schematic and estimated wire loads elsewhere. The drawn ota's amplifier rows come from
its extracted layout (capacitance only), judged by `signoff/ota.toml`. Figures are from
the CI run of 26 December 2026 (`../shared/tools/clean-ci` on commit 3e369a7: a fresh clone,
an empty HOME, 8 cores; "the CI run" below), except where a `signoff sim` is named, and are
the worst over the points listed. Every whole-circuit run of the CI run reached its end, and
`signoff run` ended SIGNOFF PASS for both configurations.

| row | limit | figure | where |
|---|---|---|---|
| tone_typical | ≥ 70 dB | 88.1 dB (SFDR 88.1 dBc, -6.0 dBFS at 375 Hz over 2,048 clocks; no device noise, since devices are silent in transient) | tt |
| decision_errors_tone (own row) | 0 | 0 in 2,054 decisions | tt |
| ones_density | ≤ 1.5 % | 0.00 % at all nine points | tt, ss_cold, ff_hot; vin -0.25, 0, 0.25 V |
| ones_density_mismatch | ≤ 1.5 % | at most 0.39 % (one count) in all 16 runs | tt, vin ±0.25 V, 8 samples |
| decision_errors (own row) | 0 | 0 in each of the 25 dc runs (265 decisions a run) | as ones_density and its samples |
| well_junction | ≤ 0.3 V | 0.124 V | ss_cold, vin = 0 (tt 0.060 V, ff_hot 0.043 V; samples 0.062 V) |
| input_switch | ≤ 50 uV | 7.8 uV | ss_cold (tt 4.5, ff_hot 6.4) |
| ota1_gain | ≥ 50 dB | 58.9 dB extracted, 58.7 dB schematic | ff_hot (extracted: tt 61.9, ss_cold 63.4) |
| ota1_phase_margin | ≥ 55 deg | 66.2 deg extracted, 68.6 deg schematic | ff_hot (extracted: tt 70.0, ss_cold 72.9) |
| ota1_cm_phase_margin | ≥ 55 deg | 59.5 deg extracted, 64.3 deg schematic | ff_hot (extracted: tt 63.2, ss_cold 65.1) |
| ota2_phase_margin | ≥ 55 deg | 89.2 deg extracted, 90.0 deg schematic | ff_hot |
| ota2_cm_phase_margin | ≥ 55 deg | 76.2 deg extracted, 80.9 deg schematic | ff_hot |
| bias_startup | ≤ 2 % | 0.00003 % | ss_cold (tt and ff_hot 0 %) |
| wake_bias | ≤ 2 % | 0.25 % | ss_cold (tt 0.016 %, ff_hot 0.013 %) |
| wake_common_mode | ≤ 10 mV | 0.11 mV | ss_cold (tt 0.0013 mV, ff_hot 0.0023 mV) |
| wake_well_junction (own row) | ≤ 0.3 V | 0.124 V | ss_cold (tt 0.047 V, ff_hot 0.025 V) |
| wake_reset_glitch (own row) | ≤ 0.1 V | 0.10 mV | ff_hot (tt 0.062 mV, ss_cold 0.042 mV) |
| powerdown_current | ≤ 300 nA | 183.6 nA (logic 120.4 nA, analog 63.1 nA), read 43 us after enable fell | ff_hot |
| active_power | ≤ 80 uW | 49.2 uW (logic 0.09 uW) | tt |
| sndr | ≥ 70 dB | 73.9 dB (model) | ff_hot (tt 74.8, ss_cold 75.7) |
| dynamic_range | ≥ 76 dB | 81.9 dB (model) | ff_hot (tt 82.8, ss_cold 83.6) |
| sfdr_stretch, sndr_stretch (stretch) | ≥ 85 dBc, ≥ 76 dB | 82.0 dBc and 73.9 dB, missed (model) | ff_hot |
| model_agreement | ≤ 1.5 % | 0.00 % at all nine points, model and transistors both at 0.75, 0.5 and 0.25 (model against schematic) | tt, ss_cold, ff_hot; vin -0.25, 0, 0.25 V |
| sequencer_bench | 0 | 0 failed of 3,997 checks (RTL in Icarus) | no corner |
| sequencer_reset | 0 | 0 unknown of 1,600 output samples (the same run) | no corner |
| flow_violations | 0 | 0 (stock OpenROAD flow, routed) | slow and fast Liberty |
| flow_setup | ≥ 0 ns | 9.45 ns (the 10 ns bound on enable and rst_n; clock paths about 3.1 us) | slow and fast Liberty, 5 % derate |
| flow_hold | ≥ 0 ns | 0.117 ns (fast corner) | slow and fast Liberty, 5 % derate |

Over 2,048 clocks the tone's SNDR is set by quantisation noise, and that depends on the
exact bit sequence: the ideal loop (`model/loop.py`) gives 82.2 to 88.6 dB for the same tone
when its first integrator starts 0 to 10 mV off, 86.7 dB from zero. The transistors gave 81.3
dB at reltol 3e-5 (25 December), 83.7 dB at 1e-4 and 88.1 dB at 3e-4 (the CI runs of 26
December on 7ce7a09 and 3e369a7), within that spread; the integrator updates of those
tolerances agree to 2e-4 of a step (design review T1).

logic_na is the current into the sequencer's own supply pin. A `signoff sim` of the same
sequencer with the earlier harness and macro drivers (bench kit cells, reltol 3e-5, trtol 1)
gave 181.7 nA, split 95.7 nA logic and 85.9 nA analog; why the split moved while the total
did not was not examined.

Other figures of the CI run: integrator swings at most 0.37 V (OTA1) and 0.22 V (OTA2)
differential at vin = ±0.25 V, 0.39 V and 0.27 V in the mismatch samples, and 0.38 V and
0.24 V in the tone; first-stage output 0.33 V (ff_hot) to 0.41 V (ss_cold) with at least
61 mV of saturation margin in the first stage and 15 mV in the second; the pair's rest
reverse bias 0.031 to 0.053 V; the pair's in-band noise referred to the wells 7.2e-10 to
7.5e-10 V² (an estimate from .noise, as devices are silent in transient, against a budget of
1.2e-9 V²); bias and OTA supply current 40.7 uA at tt. wake_reset_glitch reads the highest
level of the buffered integrator reset (xdut.rst) from 100 ns after it first falls to the end
of the wake run, past ready, so a pulse of rst_int in conversion would show there.

Offsets from `signoff sim` at tt with 8 mismatch samples (the kit's mismatch libraries):
ota1 input-referred, on the drawn ota extracted, mean -1.2 mV, sigma 2.0 mV, worst -4.9 mV;
comparator, mean -0.7 mV, sigma 4.2 mV, worst -5.7 mV.

### The loop model

The model rows come from the `model` bench of `signoff/mica_delta.toml`, a command bench
(`model/bench.py`) that runs once a corner. It simulates the blocks on the schematic through
signoff's header and netlist, fits the real-number SystemVerilog model of the loop
(`model/mica_delta_model.sv` around `rtl/sequencer.sv`, with `model/integrator.sv` and
`model/comparator_model.sv`), runs it in Icarus and computes the spectra with
`model/spectrum.py`. The block simulations reuse the circuits of `benches/ota1.sp`,
`benches/ota2.sp` and `benches/comparator.sp`:

- the ota in its integrating-phase feedback and load: DC transfer (gain, third-order term,
  output swing where the incremental gain has fallen tenfold), AC gain (gain-bandwidth
  product), a full-scale reference step (largest rate and settling time constant, which
  gives the summing node's effective capacitance), the pair's current against its well
  voltage (tanh fit) and, in a deck of its own, .noise at the wells (thermal floor and 1/f
  coefficient);
- the second OTA in its own feedback and load: AC gain and a reference step, for its own
  gain-bandwidth product, largest rate and summing node;
- the loop capacitors as built from the capacitor arrays of `design/mica_delta.spice`, by AC
  at the corner;
- eight comparators in one deck with the kit's mismatch section, seed 1, each offset found
  by bisection; the model takes the worst, untrimmed.

The model samples noise from fixed seeds: kT/C of every sampling capacitor in both phases,
the OTA's thermal noise sampled through the closed loop's noise bandwidth, and flicker noise
from twelve one-pole sections. Devices are silent in transient, so the in-band noise is an
estimate from .noise and kT/C, and the bench prints it as such (noise_inband_v2). SNDR and
SFDR come from a -6 dBFS tone at 191.4 Hz over 65536 samples with a Hann window in the
1 kHz band. The dynamic range comes from a sweep of 12 amplitudes from -100 to -3 dBFS,
16384 samples each, as the mean of SNDR minus input level over the noise-limited points
(at most -20 dBFS, SNDR 6 to 60 dB), which is full scale over the input whose SNDR is 0 dB.

Figures of the model bench at each corner in the CI run (model, from schematic block
simulations; the gain, GBW, noise and offset columns are the fitted parameters):

| corner | SNDR (dB) | SFDR (dBc) | DR (dB) | gain (dB) | GBW (MHz) | in-band noise estimate (V²) | comparator offset (mV) |
|---|---|---|---|---|---|---|---|
| tt | 74.8 | 82.3 | 82.8 | 61.8 | 2.34 | 1.05e-9 | -8.6 |
| ss_cold | 75.7 | 82.7 | 83.6 | 63.3 | 1.72 | 0.85e-9 | -9.8 |
| ff_hot | 73.9 | 82.0 | 81.9 | 58.7 | 3.24 | 1.34e-9 | -8.0 |

The -6 dBFS tone swings OTA1 to at most 0.34 V and OTA2 to 0.26 to 0.28 V differential,
as in the ideal loop. The worst comparator offsets were -17.0, -18.9 and -15.2 mV in the CI
run of 25 December; the comparator deck takes its clock from the clock generator, which has
changed since (design review V2), and the model's figures moved by at most 0.2 dB.

A bench takes about 85 s of wall time and two minutes of CPU on two cores, most of it the
comparators' mismatch deck. The stretch rows miss: the flicker noise of the first OTA keeps
SNDR near 74 dB, as the plan foresaw, and the largest in-band spur lies 82 dB below the tone.
`python3 -m model.realnumber PARAMETERS.json --vin V --clocks N` gives the model's ones
density at a DC input from the parameters that a model bench wrote in its run folder.

The `agreement` bench (`model/agreement.py`) compares the model with the transistors on the
dc bench, once for each corner and input. It runs `benches/dc.sp` on the schematic through
signoff's header and netlist, with its includes written out as signoff writes them, and reads
the ones density of the 256 clocks after ready with the dc bench's own code. It then fits the
model at that corner with the model bench's block simulations and runs it at the same input
over the same 256 decisions. It prints both densities and their absolute difference
(density_delta_pct), and exits non-zero when a simulation stops or a figure cannot be read.

What is missing, and why, stands in `signoff/pending`. The 'timestep too small' stops of
earlier runs (design review V3) were Newton solves that diverged inside the compiled PSP
model when one step crossed a clock edge or a latch as it regenerated, after which ngspice
retried every shorter step from the diverged iterate (doc/failures.rst). The harness clock
is a piecewise-linear source written by `benches/clock_pwl.py` at build time. It sets a
breakpoint at both ends of every edge, eight along the rising edge and one every nanosecond
to 22 ns after it, where the clock generator, the comparator and the SR latch switch (the
SR latch settles by 19.8 ns at ss_cold). The benches with the kit-cell sequencer add the
same corners after the falling edge (`build/clock_marks.spice`). What stays open is the
CPU time a clock and CI's time, and the whole circuit on the extracted ota.

### The drawn ota

`layout/ota.py` draws the ota from the kit's PCells into `build/ota.gds`: the input pair in
four floating n-wells in ABBA order with a dummy well at each end, interdigitated loads and
current sources on 1 um units with end dummies, the Miller and sense capacitors and resistors
in mirror symmetry, and a substrate ring. The kit's DRC deck finds nothing in it, LVS
matches, and `layout/rules.py` measures the latch-up tie distance (at most 17.2 um against
20) and the wide-metal spacing (no violation). The cell is 94,200 um² and extracts to 165
transistors against 29 in the schematic, so the whole-circuit runs keep the schematic (see
Run time). `make layout-plot` draws `doc/ota_layout.png`.

![drawn ota](doc/ota_layout.png)

### Crossings

`make crossings` runs each block's shortest bench at four corners beyond the locked three
(ff and ss at 1.08 V and 85 C, and resistors and capacitors at the corner opposite the
transistors) and writes doc/crossings.rst. It is not run in CI. Its run of 25 December met every row at every crossing, on the
schematic and on the drawn ota extracted. One figure there is not believed: 135 deg of phase
margin for the drawn ota1 with fast passives at ss_cold, where the bench's crossing search
likely found another crossing; it has not been examined.

### Run time

The whole-circuit runs share one integration setting in `benches/harness.spice` (gear,
reltol 1e-4, trtol 7), and the co-simulated runs (dc, tone, agreement) loosen reltol to 3e-4
with chgtol 1e-13 and xtrtol 7 in `benches/sequencer_cosim.spice` (design review T1). A
co-simulated clock costs about 940 Newton iterations against 1,824 with the settings of 25
December, because of the looser tolerance, the breakpoints that end at 22 ns, the leaner
clock generator (52 transistors against 62) and 30 fewer kit-cell transistors in the bench
and around the sequencer. A 100-clock dc run at tt and vin = 0 (`signoff sim`, 26 December,
with three other runs on the eight cores) took 93,684 iterations and 104 s of ngspice's
analysis time, 120 CPU-s for the whole command: about 1.0 CPU-s a clock, against 0.6 asked
and the plan's 0.3 (cpu_per_clock in `signoff/pending`). ngspice's analysis time is the run's
wall-clock time, so on a busy machine it overstates the CPU time.

| bench | runs | in the CI run |
|---|---|---|
| dc (300 clocks) | 9 corner and input points, 16 mismatch samples | 274,460 to 302,628 iterations and 320 to 373 s a run (8,689 s in all) |
| agreement (the dc deck, then the model) | 9 corner and input points | 3,397 s of ngspice in all |
| tone (2,089 clocks) | tt | 1,972,163 iterations, 2,547 s |
| wake, power, powerdown (42 to 78 clocks, kit-cell sequencer, reltol 1e-4) | one a corner | 2,193 CPU-s for the five runs together in a `signoff sim` before the CI run |
| model | every corner | about two minutes |
| switch, startup, ota1, ota2, sequencer, flow | every corner or none | about a minute each |

The whole of `.ci/run` took 2,779 s (46 minutes) on 8 cores and 18,360 CPU-s (306
CPU-minutes, user and system time of the command and everything it started) and exited 0.
`signoff/mica_delta.toml` and `signoff/ota.toml` both ended SIGNOFF PASS, with all 28 spec
items of the first and all planted faults caught. The spec check took 2,591 s, and the tone,
which the locked rows start first, ended last. Up to seven dc runs of our own shared the machine
during its first 40 minutes, at the lowest priority after the first seven. The CI run on 7ce7a09, with every
whole-circuit run at reltol 1e-4, took 60 minutes and 357 CPU-minutes and ended SIGNOFF PASS
as well; the CI run of 25 December took 88 minutes and about 590 CPU-minutes in the
whole-circuit runs alone, with the tone cut at 15 minutes. CI's aims are 30 minutes and 200
CPU-minutes, and a 2-core machine needs the latter to finish inside CI's 120 minutes (ci_time
and cpu_per_clock in `signoff/pending`).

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
are held in reset until clock 8 and `ready` rises at clock 32 (the 10th and 34th rising edges
after enable).

### The sequencer in kit cells

The wake, power and powerdown benches simulate the sequencer as kit cells. Yosys maps
`rtl/sequencer.sv` to the kit's Liberty (`flow/synth.tcl`), and `flow/spice_netlist.py`
writes each power domain as its own subcircuit on its own rail. `design/sequencer_kit.spice`
adds the header, its drive and the decoupling capacitor. rst_int and ready come from
flip-flops of the counter, each through one always-on isolation gate, so neither can glitch.

| domain | rail | contents | kit cells |
|---|---|---|---|
| always-on | vdd | enable and rst_n gate, two-flop synchroniser, tie cell, clock gate, isolation gates (nand2 for rst_int, and2 for ready), header drive | 8 |
| counter | vdd_counter | five-bit counter and the rst_int and ready flip-flops (7 flip-flops) | 23 |

The header (PMOS, 1 um by 0.13 um) is cut while bias_en is low, and the rail then falls to a
few mV. The counter is held in reset by the synchronised enable, which rises two clocks after
the header turns on, and the isolation gates hold rst_int high and ready low while the
synchronised enable is low. The netlist writer stops if a counter output reaches any other
cell. A 2 pF MIM capacitor holds the rail's drop at a count to 76 mV at ss_cold. The benches with the
kit-cell sequencer add breakpoints along and after the falling clock edge
(`build/clock_marks.spice`), where the counter on its rail also switches (doc/failures.rst).

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog, Yosys,
KLayout, Magic, Netgen, GNU make, Python 3 and the `signoff` command, which judges every
figure against the specification's limits. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Two commands do all the set-up on a fresh machine (the Python packages of
`requirements.txt` are installed by the first make target that needs them):

```
make typical    # the whole modulator at tt: tone bench and its bitstream spectrum (doc/tone_spectrum_tt.png)
make test       # builds the sequencer and the drawn ota, runs the Icarus testbench, the Python tests and the layout rules
make flow       # the sequencer through the stock OpenROAD flow, routed, timed slow and fast with a 5 % derate (about a minute)
```

`make typical` runs the 2,089-clock tone to its end and draws its bitstream spectrum into
`doc/tone_spectrum_tt.png`. In a fresh clone of dd676ac with an empty HOME (26
December, the circuit and settings of the CI run, schematic) it took 40 minutes and 39
CPU-minutes, with up to three other runs on the machine for its first quarter hour, and printed SNDR 88.1 dB and SFDR
88.1 dBc with no device noise, the figures of the CI run.

![tone spectrum at tt](doc/tone_spectrum_tt.png)

`make all` builds what the benches include, among them the sequencer's netlists, the
whole-circuit clock (`build/clock_pwl.spice`) and the breakpoint source of the kit-cell
benches (`build/clock_marks.spice`), so run it once before a `signoff sim` of a
whole-circuit bench.

The sequencer bench is `tests/rtl/sequencer_bench.sh`, which `make test-rtl` runs as well.

`make signoff` runs `signoff run signoff/mica_delta.toml`; CI runs it, `signoff/ota.toml` and
`make test` (see `.ci/run`). `make crossings` runs the crossings, and `make sizing`
regenerates the gm/ID and delay tables in `sizing/tables/`.

## Planted faults

Each fault is a patch applied to a copy by `signoff run`, and its first lines say that it is a
deliberate test bug. In the CI run every fault was caught: three of three in
`signoff/mica_delta.toml` (153 s) and one of one in `signoff/ota.toml`.

| fault | configuration | must fail |
|---|---|---|
| `tests/faults/no_startup.patch`: the bias start-up removed | signoff/mica_delta.toml | bias_startup (startup bench) |
| `tests/faults/dropped_row_tie.patch`: the substrate ties of the NMOS rows dropped | signoff/ota.toml | the kit's DRC (LU.b) |
| `tests/faults/narrow_pair.patch`: the ota's input pair 15 um wide instead of 150 um | signoff/mica_delta.toml | sndr (model bench) |
| `tests/faults/counter_without_enable.patch`: the sequencer's counter cleared by rst_n alone | signoff/mica_delta.toml | sequencer_bench (sequencer bench) |

The narrow pair raises the flicker noise at the wells about sevenfold (in-band estimate
4.8e-9 V² against 1.05e-9). Applied to a copy of the project, the model bench gave an SNDR of
68.6, 68.6 and 68.3 dB at tt, ss_cold and ff_hot (`signoff sim signoff/mica_delta.toml model
--corner tt,ss_cold,ff_hot` in the copy, model from schematic block simulations), so sndr
fails at every corner; its dynamic range of 76.4 to 76.9 dB still passes. In the CI run of
25 December on 845a188 the fault's ota deck failed to solve at ss_cold, which the fault check
counts as a crash; its DC sweeps now run at reltol 1e-3 and the GBW fit reads a low-gain
amplifier at its -3 dB frequency (doc/failures.rst), and the CI runs since 4ff7c6c caught it.

The counter fault, applied to a copy by hand, made the sequencer bench report 1,837 failed
checks and 0 unknown outputs (`signoff sim` in the copy, 26 December).

## Layout of the repository

| folder | holds |
|---|---|
| design | one SPICE subcircuit a block, the top level and the generated capacitor arrays |
| rtl | the sequencer |
| benches | ngspice decks, the whole-circuit harness and the bitstream post script |
| layout | the drawing script of the ota, its rule script and its plot |
| model | the real-number loop model, its block simulations and fits, the model bench, bitstream reading, spectrum analysis, the ideal loop and the spectrum plot |
| sizing | gm/ID and delay table generators with their tables |
| flow | synthesis of the sequencer to kit cells and its SPICE writer |
| crossings | the crossing corners and their runner |
| signoff | the configurations, the copied limits and the pending list |
| tests | pytest, the sequencer testbench and reset test, the planted faults |
| doc | design review, design failures, crossings, plots |
