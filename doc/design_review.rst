Design review
=============

The plan was reviewed against the specification before circuit work, by working concrete
cases through it (headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run). Findings R1 to R8 changed the plan; case W1
came from a second reading of the plan and was checked in simulation. The table gives each
finding, the test or run of the project that covers it and its result. Results name their
run; they come from the schematic, with the drawn ota extracted where a run says so.

Findings V1 to V6 came from the review of the first landed circuit, and take the second
table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R1
     - With every coefficient at 0.5 an ideal loop swings OTA1 to 0.68 V differential at
       -6 dBFS and clips.
     - breaks a row
     - b1 = a1 = 0.25 (Ci1 4 pF), c1 = 0.5, a2 = 0.25 with a separate Cr2.
     - ``tests/test_spectrum.py`` (ideal loop: OTA1 0.34 V, OTA2 0.26 V, 84.7 dB);
       dc and tone print ``swing1_v`` and ``swing2_v``. dc (signoff run of 25 December): at most 0.37 V (OTA1) and 0.23 V (OTA2) at vin = ±0.25 V, every corner, and 0.39 V and 0.26 V in the mismatch samples; the tone does not finish within its limit and prints no swing. The model bench prints the swings of its -6 dBFS tone (``signoff sim``, model): at most 0.34 V (OTA1) and 0.28 V (OTA2) at every corner.
   * - R2
     - The phi2 reference step kicks the wells while the shared source stays, so a forward
       rest bias adds to the kick past 0.3 V.
     - breaks a row
     - Rest bias 0 to 0.1 V reverse from a replica referred to vcm; large pair and wells.
     - ``dc.well_forward_v`` at every corner (row well_junction); ota1 prints
       ``rest_reverse_v``. dc (CI run of 25 December on e5027b1): 0.023 to 0.129 V (ss_cold) at the nine points, and at most 0.092 V in the mismatch samples, against 0.3 V; rest reverse bias 0.031 V (ss_cold) to 0.053 V (ff_hot). The ss_cold figure rose from 0.056 V with the output-stage gate resistor of V4.
   * - R3
     - Bulk drive divides gm by about eight, so the pair's flicker noise referred to the
       wells is about 64 times its gate-referred value.
     - breaks two rows
     - Pair of at least 500 um2 a device (750 um2 built); noise budget 1.2e-9 V2.
     - ota1 runs ``.noise`` and prints ``noise_inband_v2`` (an estimate). CI run: 7.2e-10 to 7.5e-10 V2 over the three corners (estimate), against 1.2e-9 V2.
       The model bench fits its flicker noise from the same circuit's ``.noise`` (rows sndr and dynamic_range). ``signoff sim`` of the model at each corner: in-band estimate 0.84e-9 to 1.34e-9 V2, SNDR 73.7 to 75.6 dB, DR 81.9 to 83.6 dB (model); the planted narrow pair (``tests/faults/narrow_pair.patch``) gives 4.8e-9 V2 and 68.3 to 68.6 dB at every corner, and the CI run of 25 December on e5027b1 caught it.
   * - R4
     - A CMFB acting on the second stage alone leaves the first stage's output to the
       balance of tail and load currents.
     - risks rows
     - The CM error amplifier sets part of each first-stage load.
     - ota1 and ota2 print ``stage1_v``, ``stage1_margin_mv`` and ``stage2_margin_mv`` at
       every corner. CI run: stage-1 output 0.33 V (ff_hot) to 0.41 V (ss_cold); margins at least 61 mV (stage 1) and 15 mV (stage 2), at ss_cold.
   * - R5
     - Power-down current paths: start-up branch, clocked flops, vgb at vss, and a bench that
       starts in power-down.
     - breaks a row, or passes it falsely
     - Start-up cut by en, vgb to vdd, counter behind the kit clock gate; the bench enters
       power-down from conversion with the clock running.
     - powerdown prints ``idd_na``, ``analog_na`` and ``logic_na`` at ff_hot (nan for a run that stopped). CI run of 25 December on e5027b1: 367.7 nA, of which 281.8 nA is the kit-cell sequencer and 85.9 nA analog. With the counter on a rail cut by a header: 181.7 nA, of which 95.7 nA is the sequencer and 85.9 nA analog (``signoff sim``, 26 December).
   * - R6
     - A short enable drop could be missed, and enable high through power-up left the
       counter uncleared.
     - risks, no row
     - enable low or rst_n low clears the sequencer at once; only the rising edge is
       synchronised.
     - The sequencer bench (rows sequencer_bench and sequencer_reset) in Icarus: every output
       checked after each clock edge and input change against the expected sequence, over
       enable and rst_n low pulses of 0.2 to 2.5 periods at eight clock phases and at several
       points of the wake, and enable high from power-up under rst_n (3,997 checks, 0 failed);
       unknown outputs after rst_n, released with enable low and high (1,600 samples, 0
       unknown). The planted counter fault fails sequencer_bench (1,837 failed checks).
   * - R7
     - A dead bias reads 0% settling error.
     - risks a false pass
     - Final value outside its window (bias 25% of design, common mode 50 mV of vcm)
       prints nan.
     - startup and wake print nan outside the windows; the design value follows the
       constant-gm law at each corner. The [[fault]] ``tests/faults/no_startup.patch`` (a deliberate test bug that removes the start-up, applied to a copy by signoff) must fail bias_startup, and does (CI run of 25 December). ``tests/faults/no_startup.sh`` runs the same copy through other benches. wake_bias is a listed miss: the wake run of that copy stopped with 'timestep too small' at 58.6 us, so it gave no figure, and a stopped run is no catch.
   * - R8
     - CI CPU: 34 or more 288-clock transistor runs at about 1.2 CPU-s a clock.
     - breaks the CI limit
     - Runs counted; whole-circuit transient held at 0.3 CPU-s a clock.
     - Measured from the run folders of the CI run of 26 December on 3e369a7. Not met: a
       300-clock dc run takes 320 to 373 s of ngspice with eight runs sharing eight cores
       (about 1.0 CPU-s a clock at tt on a quieter machine); the 2,089-clock tone runs to its
       end in 2,547 s; the whole of CI took 46 minutes and 306 CPU-minutes. Listed in
       signoff/pending (cpu_per_clock, ci_time), with the CI run's time in the README
       (findings V2 and T1).
   * - W1
     - After a long sleep the outputs drift to vdd while the wells stay near vcm; on
       enable Ci1 pulls the wells down and the pair's source is forward-biased.
     - breaks a row
     - While bias_en and rst_int are both high, each summing node is tied to vcm through a
       transmission gate.
     - wake starts from that drifted state and prints ``well_forward_v`` from enable
       (project row wake_well_junction). sim wake: 0.026 V (tt), 0.045 V (ss_cold), 0.011 V (ff_hot) against 0.3 V; before the tie and the vgb boost the same bench gave 0.48 to 0.59 V.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - V1
     - At reltol 1e-3 the SR latch flipped within one step at p1's fall, and the latch sat at
       its trip point for whole phases, so bits depended on the tolerance.
     - breaks rows
     - The comparator is clocked by p1e, after the bit-steered phases have fallen, with its
       reset behind the tail and about 100 fF on each latch output, so a decision spans
       several steps.
     - dc and tone print ``decision_errors`` (bits against the sign of OTA2's output at p1's
       rise, and latches not split 20 ns after it); project rows decision_errors,
       decision_errors_mismatch and decision_errors_tone hold it at 0. 133-clock dc runs at
       tt, vin = +0.25 V (drawn ota): 0 of 99 at reltol 3e-5, 5e-4 and 1e-3 (trtol 1 and 7),
       6 of 99 at 3e-3 (doc/failures.rst). CI run of 25 December on e5027b1 (reltol 3e-5): 0 in
       each of the 25 dc runs, 265 decisions a run.
   * - V2
     - Most steps fall in the 50 ns after each clock edge, where the clock generator's gates
       and MIM-loaded delay nodes switch one after another.
     - breaks the CI time
     - The gate that starts a phase drives p1eb or p2eb itself. Each delay node is a MIM
       capacitor charged through one weak PMOS from an output: the ramp nodes from p1eb and
       p2eb, the release nodes from p1b and p2b, the last outputs of a phase. 52 transistors
       against 62.
     - clockgen bench (``signoff sim``, 26 December): the last output settles 15.2 ns after
       the clock edge at tt against 17.2 ns, 21.1 against 27.3 ns at ss_cold and 12.3 against
       12.5 ns at ff_hot. At ff_hot the non-overlap is at least 2.85 ns and the early lead at
       least 3.75 ns (before 2.73 and 3.71 ns), and the power-down leakage is 10.4 nA against
       11.0 nA. The bench alone takes 617 to 631 time points a clock against 601 to 644. The
       dc run at tt, vin = 0.25 V (``signoff sim``, schematic) took 497,610 Newton iterations
       against 546,831 and 662 s against 731 s of ngspice time, with 0 decision errors. At
       ss_cold (-0.25 V) and ff_hot (0 V) it made 0 decision errors with a density error of
       0 %. Those runs kept reltol 3e-5; the settings of T1 bring a clock to about 1.0 CPU-s,
       against 0.6 (cpu_per_clock in signoff/pending).
   * - V3
     - Mismatch samples 4 and 5, the tone and powerdown stop with 'timestep too small' at
       clock edges.
     - leaves rows unmeasured
     - Found. A trap on the first invalid floating-point operation showed each stop to be a
       Newton solve that diverged to kilovolts inside the compiled PSP model, after which
       ngspice retried every shorter step from the diverged iterate. The diverging steps
       crossed a clock edge whose end ngspice's pulse source had not made a breakpoint, or
       a latch (the comparator, the SR latch, a kit flip-flop) as it regenerated. The
       harness clock is a piecewise-linear source written by ``benches/clock_pwl.py``, with
       eight pieces along its rising edge and a breakpoint every nanosecond to 22 ns after
       it (30 ns before the leaner clock generator of V2), for 12 % more Newton iterations. Earlier fixes stay: the wells' junction
       capacitance is a linear capacitor, and a 1e11 Ohm shunt on every node lets mismatch
       sample 5's operating point solve.
     - CI run of 25 December on e5027b1: every whole-circuit run reached its end, all 25 dc
       runs with 0 decision errors, the nine agreement runs, the three wake runs, power and
       powerdown; the tone alone ended at its time limit (tone_typical in signoff/pending).
       Before the fix, the same runs stopped at 316.4 us and 50.78 us (dc at ss_cold), 70.31 us
       (wake at tt), 39.06 us (power at tt) and 125 us (powerdown at ff_hot).
   * - V4
     - wake_bias read only the bias cell's mirrors, which settle fast, while the OTAs'
       second-stage gates sat behind 1 MOhm and 1 pF.
     - a false pass
     - The wake bench reads the OTAs' tail, second-stage and CMFB branch currents, through
       replicas on the ota's nodes, at exactly 20 us after enable and 35 clocks later. The
       gate filter is now 200 kOhm with no capacitor.
     - wake (schematic, ss_cold): 14.1 % with the old filter, 0.25 % with the new one;
       ota1 common-mode phase margin 64.3 deg at ff_hot (schematic), 59.5 deg on the drawn ota.
       The CI run of 25 December on e5027b1 gave 0.25 % (ss_cold), 0.016 % (tt) and
       0.013 % (ff_hot).
   * - V5
     - The integrating capacitors had their bottom plates on the summing nodes.
     - risks the drawn ota
     - Plates swapped, bottom plate on the OTA output.
     - ``signoff/ota.toml`` on the drawn ota: DRC clean, LVS match, ota1_phase_margin met at
       every corner (SIGNOFF PASS, 25 December).
   * - V6
     - powerdown averaged from 20 us after enable fell, before the current had settled.
     - may pass or fail falsely
     - powerdown reads the first ten-clock window whose mean is within 2 % of the ten clocks
       before, and prints analog and logic currents apart.
     - powerdown at ff_hot, CI run of 25 December on e5027b1: 367.7 nA, read 43 us after
       enable fell, 0.82 % from the ten clocks before (logic 281.8 nA, analog 85.9 nA), a
       miss. With the counter on its switched rail (``signoff sim``, 26 December): 183.6 nA,
       read 43 us after enable fell, 1.5 % from the ten clocks before (T4).

Findings T1 to T6 came from the review of the third landing. T1 and T4 take the third
table; T2, T3, T5 and T6 concern the model, the drawn ota and the crossings and are still
open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - T1
     - A 61-clock dc run at tt took 1,824 Newton iterations a clock at the landed settings
       (reltol 3e-5, breakpoints every nanosecond to 30 ns after the clock's rising edge),
       half of them in the 30 ns after the edge, and 82 % of the CPU went to the compiled
       device models of 292 transistors, 62 of them the clock generator and 48 kit-cell
       transistors, 14 of which served only the bench.
     - keeps the tone out of CI, CI at 88 minutes
     - The bench drives clk, enable and rst_n from sources and loads the bit with 25 fF; the
       macro drives the bias and the clock generator's gate from the sequencer and its reset
       and tie lines through inverter pairs (18 kit-cell transistors against 48). The clock
       generator has 52 transistors (V2). Integration in the harness: gear, reltol 1e-4,
       trtol 7. The co-simulated runs (dc, tone, agreement) take reltol 3e-4 and chgtol
       1e-13 on top; the kit-cell benches (wake, power, powerdown) keep 1e-4, because at 3e-4
       they stopped at the enable edge (doc/failures.rst). The breakpoints after the rising
       edge end at 22 ns, because the SR latch settles by 19.8 ns at ss_cold with the new
       clock generator; the benches with the kit-cell sequencer add the same corners after
       the falling edge.
     - Integrator updates of a 100-clock dc run at tt with every change, against a reltol
       1e-5 run of the same deck (2,027 iterations a clock), read 5 ns before and 1.9 us after
       each rising edge, where both integrators hold: at most 1.7e-4 (OTA2) and 2.1e-6 (OTA1)
       of the mean update at reltol 3e-4 (932 iterations a clock), 1.4e-4 and 2.1e-6 at 1e-4
       (1,174 iterations a clock), with the same bits. Read 30 ns after the edge, while OTA1
       still settles onto the second integrator's sampling capacitor, OTA1 differs by 5.3e-4
       at 3e-4 and 5.6e-4 at 1e-4. dc at reltol 1e-4 before the new clock
       generator: 16 runs of 300 clocks (every corner and input, the first seven mismatch
       samples at +0.25 V) ran to their end with 0 decision errors and at most 0.39 %
       density error. Wake at the three corners, power and powerdown, with the new sequencer,
       ran to their end in 2,193 CPU-s together; in the CI run of 25 December they took 15
       to 24 minutes each. CI run of 26 December on 3e369a7 (clean clone, 8 cores): every
       whole-circuit run reached its end, the 25 dc runs with 0 decision errors and at most
       0.39 % density error in 274,460 to 302,628 iterations each, the tone with 0 decision
       errors in 2,054 and SNDR 88.1 dB, the agreement at 0.00 % at nine points; all 28 spec
       items passed and the run took 46 minutes and 306 CPU-minutes. A 100-clock dc run at tt
       then took about 1.0 CPU-s a clock, against 0.6 asked (cpu_per_clock and ci_time stay in
       signoff/pending).
   * - T4
     - rst_int and ready were decoded from the counter, so flip-flop skew at counts 15 to 16
       and 31 to 32 could pulse rst_int during conversion.
     - risks the loop state
     - rst_int and ready come from flip-flops of the counter, each through one always-on
       isolation gate whose other input is the synchronised enable. The counter and those
       flip-flops sit on a rail cut by a PMOS header while bias_en is low.
     - wake prints ``rst_after_release_v``, the highest level of the reset line from 100 ns
       after its release to the end of the run (project row wake_reset_glitch, at most
       0.1 V): 62 uV at tt, 42 uV at ss_cold and 102 uV at ff_hot (``signoff sim``, 26
       December). The sequencer bench: 0 failed of 3,997 checks, 0 unknown outputs; the
       counter fault gives 1,837 failed checks. powerdown_current 183.6 nA at ff_hot.
   * - D1
     - Datasheet put ready at clock 32 (125 us); counts follow the synchroniser,
       so ready rises on the 34th edge.
     - misleads users
     - Datasheet gives the 10th and 34th rising edges.
     - Sequencer bench (26 December, Icarus) checks both: 0 of 3,997 failed.
