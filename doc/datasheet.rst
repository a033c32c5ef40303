mica-delta datasheet
====================

mica-delta is a hard-macro, second-order, 1-bit, fully differential switched-capacitor
delta-sigma modulator on IHP SG13G2, for the always-on sensor ADC of a low-power
microcontroller. It samples at 256 kHz and converts a 1 kHz band (OSR 128) into a bitstream
whose ones density is (1 + Vin / 0.5 V) / 2. The loop is CIFB with b1 = a1 = 0.25,
c1 = 0.5 and a2 = 0.25, so NTF = (1 - z^-1)^2 and STF = z^-2. Both integrators use a
bulk-driven OTA with self-cascode outputs, whose PMOS pair is driven at its n-wells, so the
pair keeps its headroom at 1.08 V when slow and cold. Only sg13_lv devices are used.

::

              Cs1 (1 pF)            Cs2 (0.25 pF)   Cr2 (0.125 pF)
   inp/inn ──/ ──||──┬── OTA1 ──┬──/ ──||──┬── OTA2 ──┬── comparator ── SR latch ── bit
             refp/refn  │  Ci1 4 pF │        │  Ci2 0.5 pF│      (phi1)            │
                        └───||──────┘        └───||───────┘                        │
                           ▲ p2d/p2n (bit selects refp or refn)  ◄─────────────────┘
   clk ── clockgen (phi1, phi2, early phases) ── every switch
   enable, rst_n ── sequencer ── bias_en (bias), rst_int (integrator reset), clk_en, ready
   bias: constant-gm beta multiplier, start-up, power-down, vgb from a replica of the pair

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - type
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, ground
   * - inp, inn
     - analog in
     - differential input, 0.35 to 0.85 V on each side, full scale ±0.5 V differential
   * - vcm
     - analog in
     - common mode of the input and of both integrators, 0.6 V
   * - refp, refn
     - analog in
     - feedback references, 0.85 V and 0.35 V (0.5 V differential)
   * - clk
     - digital in
     - 256 kHz, 50 % duty; phase 1 while clk is high
   * - enable
     - digital in
     - asynchronous; high starts the bias at once and the wake-up count, low powers down at once
   * - rst_n
     - digital in
     - active low, clears the sequencer (the microcontroller's reset)
   * - bit
     - digital out
     - the bitstream; decided at the start of phase 1 and held by the SR latch through phase 2
   * - ready
     - digital out
     - asserted on the 34th rising clock edge after enable (clock 32 after the two-flop
       synchroniser), low whenever enable or rst_n is low

The clock, vcm and the references come from outside the macro. The whole-circuit figures
below were taken with the input driven through 1 kOhm per side, each reference through
100 Ohm, the clock driven with 2 ns edges, enable and rst_n through 1 kOhm, and the bit loaded
by 25 fF.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - parameter
     - min
     - typical
     - max
     - unit
   * - supply (vdd)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - sampling clock
     -
     - 256
     -
     - kHz
   * - signal band
     - 0
     -
     - 1
     - kHz
   * - input, each side
     - 0.35
     -
     - 0.85
     - V
   * - input, differential (0 dBFS)
     - -0.5
     -
     - 0.5
     - V

The figures are judged at three corners:

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - supply
     - temperature
     - resistors, capacitors
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

Wake-up and power-down
----------------------

A rising enable turns the bias on at once. After a two-flop synchroniser the sequencer holds
both integrators in reset until clock 8 and asserts ready at clock 32, which are the 10th
and 34th rising clock edges after enable. The bias currents and the OTAs' output common
modes must be settled 20 us after enable. A low enable or rst_n clears the sequencer at
once, and with enable low the bias is off, every bias gate is pulled to its off rail and
only the synchroniser's two flip-flops see the clock. The sequencer's counter then sits on
a rail of its own, which a header cuts.

Results
-------

Each figure is the worst over the corners and inputs listed, and offsets are untrimmed.
Sources:

- model: the real-number SystemVerilog loop model, fitted at the corner from schematic block
  simulations (``model`` bench);
- schematic: transistors with junction areas, the ota's schematic and estimated wire loads;
- extracted: the drawn ota, capacitance-only extraction;
- RTL and flow: the sequencer in Icarus, and through the stock OpenROAD flow.

Runs: "CI" is the CI run of 26 December 2026 on commit 3e369a7 (a fresh clone, 8 cores,
``signoff run`` of ``signoff/mica_delta.toml`` and ``signoff/ota.toml``, both SIGNOFF PASS);
"sim" is a ``signoff sim`` of the named bench on the same day. Rows in bold miss.

.. list-table::
   :header-rows: 1
   :widths: 17 10 31 20 22

   * - row
     - limit
     - figure
     - worst corner (others)
     - source, run
   * - sndr
     - ≥ 70 dB
     - 73.9 dB
     - ff_hot (tt 74.8, ss_cold 75.7)
     - model, CI
   * - dynamic_range
     - ≥ 76 dB
     - 81.9 dB
     - ff_hot (tt 82.8, ss_cold 83.6)
     - model, CI
   * - tone_typical
     - ≥ 70 dB
     - 88.1 dB, 0 decision errors in 2,054 (no device noise)
     - tt
     - schematic, CI
   * - ones_density
     - ≤ 1.5 %
     - 0.00 % at all nine points
     - tt, ss_cold, ff_hot at vin = -0.25, 0, 0.25 V
     - schematic, CI
   * - ones_density_mismatch
     - ≤ 1.5 %
     - at most 0.39 % (one count) in all 16 runs
     - tt, vin = ±0.25 V, 8 samples
     - schematic, CI
   * - model_agreement
     - ≤ 1.5 %
     - 0.00 % at all nine points
     - tt, ss_cold, ff_hot at vin = -0.25, 0, 0.25 V
     - model and schematic, CI
   * - decision_errors
     - 0
     - 0 in each of the 25 dc runs (265 decisions a run)
     - as ones_density and its samples
     - schematic, CI
   * - well_junction
     - ≤ 0.3 V
     - 0.124 V
     - ss_cold (tt 0.060, ff_hot 0.043)
     - schematic, CI
   * - input_switch
     - ≤ 50 uV
     - 7.8 uV
     - ss_cold (tt 4.5, ff_hot 6.4)
     - schematic, CI
   * - ota1_gain
     - ≥ 50 dB
     - 58.9 dB extracted, 58.7 dB schematic
     - ff_hot (extracted: tt 61.9, ss_cold 63.4)
     - extracted, CI
   * - ota1_phase_margin
     - ≥ 55 deg
     - 66.2 deg extracted, 68.6 deg schematic
     - ff_hot (extracted: tt 70.0, ss_cold 72.9)
     - extracted, CI
   * - ota1_cm_phase_margin
     - ≥ 55 deg
     - 59.5 deg extracted, 64.3 deg schematic
     - ff_hot (extracted: tt 63.2, ss_cold 65.1)
     - extracted, CI
   * - ota2_phase_margin
     - ≥ 55 deg
     - 89.2 deg extracted, 90.0 deg schematic
     - ff_hot
     - extracted, CI
   * - ota2_cm_phase_margin
     - ≥ 55 deg
     - 76.2 deg extracted, 80.9 deg schematic
     - ff_hot
     - extracted, CI
   * - bias_startup
     - ≤ 2 %
     - 0.00003 %
     - ss_cold (tt and ff_hot 0 %)
     - schematic, CI
   * - wake_bias
     - ≤ 2 %
     - 0.25 %
     - ss_cold (tt 0.016, ff_hot 0.013)
     - schematic, CI
   * - wake_common_mode
     - ≤ 10 mV
     - 0.11 mV
     - ss_cold (tt 0.0013, ff_hot 0.0023)
     - schematic, CI
   * - wake_well_junction
     - ≤ 0.3 V
     - 0.124 V
     - ss_cold (tt 0.047, ff_hot 0.025)
     - schematic, CI
   * - wake_reset_glitch
     - ≤ 0.1 V
     - 0.10 mV on the reset line after its release
     - ff_hot (tt 0.062 mV, ss_cold 0.042 mV)
     - schematic, CI
   * - powerdown_current
     - ≤ 300 nA
     - 183.6 nA (logic 120.4 nA, analog 63.1 nA), read 43 us after enable fell
     - ff_hot
     - schematic, CI
   * - active_power
     - ≤ 80 uW
     - 49.2 uW (logic 0.09 uW)
     - tt
     - schematic, CI
   * - **sfdr_stretch** (stretch)
     - ≥ 85 dBc
     - 82.0 dBc, missed
     - ff_hot
     - model, CI
   * - **sndr_stretch** (stretch)
     - ≥ 76 dB
     - 73.9 dB, missed
     - ff_hot
     - model, CI
   * - sequencer_bench
     - 0
     - 0 failed of 3,997 checks
     - no corner
     - RTL, CI
   * - sequencer_reset
     - 0
     - 0 unknown of 1,600 output samples
     - no corner
     - RTL, CI
   * - flow_violations
     - 0
     - 0, routed
     - slow and fast Liberty
     - flow, CI
   * - flow_setup
     - ≥ 0 ns
     - 9.45 ns
     - slow and fast Liberty, 5 % derate
     - flow, CI
   * - flow_hold
     - ≥ 0 ns
     - 0.117 ns
     - slow and fast Liberty, 5 % derate
     - flow, CI

Other figures of the CI run (schematic): integrator swings at most 0.37 V (OTA1) and 0.22 V
(OTA2) differential at vin = ±0.25 V and 0.38 V and 0.24 V in the tone, bias and OTA supply current 40.7 uA at tt. Untrimmed
offsets at tt over 8 mismatch samples (sim): ota1 input-referred on the drawn ota extracted,
sigma 2.0 mV and worst -4.9 mV, comparator sigma 4.2 mV and worst -5.7 mV.

In-band noise (estimate)
------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
in-band noise is an estimate from .noise and kT/C. The model bench prints it as
``noise_inband_v2``, referred to the input over the 1 kHz band (model, CI):

.. list-table::
   :header-rows: 1

   * - corner
     - in-band noise, estimate (V²)
   * - tt
     - 1.05e-9
   * - ss_cold
     - 0.85e-9
   * - ff_hot
     - 1.34e-9

The first OTA's pair alone, referred to its wells, gives 7.2e-10 to 7.5e-10 V² over the three
corners in the ota1 bench (estimate, schematic, CI).

Plots
-----

``make plots`` runs the benches below into ``build/runs`` and draws each plot with
``model/plots.py`` (``make plots RUNS=FOLDER`` plots earlier runs again). Each title names the
bench, corner and day of its run and the source. The script recomputes SNDR, SFDR, DR and the
ones density from the bitstreams in the run folder and stops if they differ from the figures
that the run printed.

The plots come from ``signoff sim`` runs of 26 December 2026 on the circuit of the CI run in
the results table.

.. figure:: model_spectrum.png

   Output spectrum of the model at ff_hot, its worst corner: a -6 dBFS tone at 191.4 Hz over
   65536 samples with a Hann window. From ``signoff sim signoff/mica_delta.toml model --corner
   ff_hot`` (model), which printed SNDR 73.9 dB, SFDR 82.0 dBc and an in-band noise estimate of
   1.34e-9 V².

.. figure:: model_sweep.png

   SNDR against input amplitude, from the same run (model): 12 amplitudes from -100 to -3 dBFS,
   16384 samples each. The dashed line is the noise-limited fit, which gives a dynamic range of
   81.9 dB. Note that the sweep's shorter records read 75.3 dB at -6 dBFS, against 73.9 dB
   for the 65536-sample tone.

.. figure:: ones_density.png

   Ones density minus its ideal value (1 + Vin / 0.5 V) / 2 over 256 clocks. The lines are the
   model at eleven DC inputs with the parameters of the ff_hot run above and of a tt run
   (``signoff sim ... model --corner tt``, SNDR 74.8 dB), at most 0.39 % from ideal. The
   square is the transistors at tt and vin = +0.25 V (``signoff sim signoff/mica_delta.toml dc
   --corner tt --samples 0 --at vin=0.25``, schematic): 0.00 %, 0 decision errors in 265 and a
   well forward voltage of 0.060 V. One count is 0.39 %. The model_agreement row comes from
   the agreement bench, not from this plot.

.. figure:: wake.png

   Wake-up at tt from a long sleep, with the OTA outputs drifted to vdd (``signoff sim
   signoff/mica_delta.toml wake --corner tt --samples 0``, schematic). Enable rises at 5 us and
   the branch currents are read at 25 us: 0.016 % from their final values, with the outputs'
   common mode 0.0013 mV from its final value. ready rises on the 34th rising clock edge
   after enable.

.. figure:: tone_spectrum_tt.png

   The transistors' bitstream spectrum at tt: a -6 dBFS tone at 375 Hz over 2,048 clocks with
   a Hann window, from ``make typical`` in a fresh clone (26 December, the circuit and settings
   of the CI run, schematic). It printed SNDR 88.1 dB, SFDR 88.1 dBc and 0 decision errors in
   2,054, as the tone of the CI run did. Devices are silent in transient, so the figure holds
   quantisation and distortion and no circuit noise.

.. figure:: ota_layout.png

   The drawn ota (``make layout-plot``), clean in the kit's DRC and LVS.

What is not met
---------------

Every open row stands in ``signoff/pending``, and no release is cut while one does.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - row
     - best figure
     - reason
   * - sfdr_stretch, sndr_stretch
     - 82.0 dBc and 73.9 dB at ff_hot
     - stretch rows, which gate nothing; the first OTA's flicker noise holds SNDR near 74 dB
       and needs a flicker-cancelling mode

The whole-circuit benches simulate the ota's schematic, not the drawn ota, because the
extracted ota (165 transistors against 29) made a dc run about three times slower. The drawn
ota's amplifier rows are judged extracted on their own. The whole-circuit runs take about
1.0 CPU-s a clock at tt, against 0.6 asked, and the CI run took 46 minutes and 306
CPU-minutes on 8 cores against 30 minutes and 200 CPU-minutes (cpu_per_clock, ci_time).
