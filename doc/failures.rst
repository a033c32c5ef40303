Design failures
===============

Each note gives what failed, its cause and the fix. The circuit notes were met in schematic
simulation, the sequencer's in Icarus and those of its flow in the stock OpenROAD flow.

Loop and whole circuit
----------------------

- **Integrator charge lost whenever the bit changed.** With the comparator clocked from
  ``clk``, its decision came 5 ns after the clock edge, while p2d and p2n were still high and
  the top-plate switches (p2e) were only just turning off. A new bit swapped the references
  on Cs1 and Cr2 for a few nanoseconds, the top plates jumped by about 0.47 V and part of that
  charge reached the summing nodes. OTA1's state fell by up to 6 % of a step in the next
  phase 1, so the loop behaved as a leaky integrator with a bit-dependent error. It showed as
  the same leak at reltol 1e-5 as at 1e-3 in 130-clock runs at tt, vin = +0.25 V. Fix: the
  comparator is clocked by p1e, which the non-overlap latch raises only after p2d and p2n have
  fallen. The per-clock updates are then +0.1875 and -0.0624 V against the ideal +0.1875 and
  -0.0625 V.
- **Sequencer counted two edges a clock in d_cosim.** ``adc_bridge`` with separate low and
  high thresholds passes an unknown level while the clock crosses between them, and the RTL
  counts 0 to x and x to 1 as two rising edges, so the integrators were released after six
  clocks instead of eight. Fix: one threshold at vdd/2 in ``benches/sequencer_cosim.spice``.
- **Kit flip-flops captured the wrong value.** With ngspice's default ``trtol`` (7) the step
  across a clock edge is so long that the master and slave latches of ``sg13g2_dfrbpq_1``
  resolve together and the flop follows its clock. Fix: ``trtol=1`` in the configuration's
  ``[spice]`` options, which the benches with the kit-cell sequencer (wake, power, powerdown)
  keep. At ``trtol=20`` the power bench stopped at a clock edge after six clocks. Since the
  clock became a piecewise-linear source with breakpoints along its rising edge, the step
  across the edge is short at any trtol, and every whole-circuit run uses trtol 7 from the
  harness: the wake at tt raised ready on the 34th edge with the same figures as at trtol 1
  in two thirds of the time (``signoff sim``, 26 December).
- **Whole-circuit operating point failed.** In power-down the summing nodes and the OTA
  outputs have no DC path (switches open, OTAs off), and gmin and source stepping both
  failed. Fix: ``benches/rest_state.spice`` starts those nodes at vcm through ``.ic``; the
  wake bench starts them in the drifted state instead.
- **Control-mode ``meas`` refused ``par()`` expressions.** The well-voltage and swing
  measures failed as missing vectors. Fix: form the expression with ``let`` first.
- **"Timestep too small" at clock edges.** Whole-circuit runs stopped at random with the step
  cut to 1.25e-19 s as a clock edge ran through the clock generator, at every ``reltol`` up to
  1e-4 (less often at tighter values, at a high CPU cost). ngspice named a different culprit
  each time (a well diode of OTA1, vcm, the references, a clock-generator node). A stress
  deck with a smooth clock and no breakpoints, which stopped in most runs, still stopped with
  the OTAs, the comparator, the bias, the well diodes and the XSPICE sequencer replaced and
  the references pinned. Cause: nodes with no capacitance, such as the internal nodes that
  the kit's PSP and resistor models add, which a shrinking step cannot regularise. Fix:
  ``cshunt=1e-15`` in the configuration's ``[spice]`` options, 1 fF from every node to
  ground, below the wire load estimated on every net. With it the stress deck ran through in
  30 of 30 runs at reltol 1e-3 and 1e-4 (6 of 12 stopped without it, 1 of 6 with 0.1 fF), and
  the integrator updates of a 100-clock run agreed to 1e-7 V with those of a reltol=1e-5 run
  without it. It does not cure the failures alone (see below).
- **Whole-circuit transient far over its CPU budget.** The first integration ran at
  11.8 CPU-s a clock against a budget of 0.3. A profile showed 276 PSP transistors at about
  4 us an evaluation, about 4 Newton iterations a step and 750 steps a clock, 85 % of them in
  the 100 ns after each clock edge, where the clock generator's gates switch one after the
  other; the clock generator alone takes about 200 steps a clock. ngspice lowers ``trtol`` to
  1 in any circuit with XSPICE devices unless ``xtrtol`` is set, so the co-simulated
  sequencer had silently tightened the truncation limit sevenfold. ``reltol`` sets both the
  Newton tolerance and the truncation limit, and neither end can be loosened far: from
  ``reltol=5e-4`` up the integrators leak charge (0.5 % to 5 % a clock, with the ones density
  off by up to 3 %), and looser truncation brings the timestep failures back (``trtol=7``
  with ``chgtol=1e-13`` at reltol 1e-4 stopped 4 of 9 dc runs; ``trtol=20`` stopped every
  case tried; ``chgtol=1e-12`` broke the loop, the first integrator leaking 4 % a clock).
  Fix: ``reltol=3e-5`` for every run, and ``trtol=7`` (with ``xtrtol``) and ``chgtol=1e-13``
  for the runs with the co-simulated sequencer (``benches/sequencer_cosim.spice``). Two dc runs
  that had stopped at 414 us and 553 us then ran past those points, at about 2.5 CPU-s a clock
  at tt. The rest,
  against the budget of 0.3 CPU-s a clock, is still open (signoff/pending).
- **"Timestep too small", still open.** With the settings above the CI run of 24 December got
  all nine nominal dc runs (300 clocks each), the three wake runs and the power run through,
  but the tone stopped at 3.62 ms (925 clocks), two of 16 mismatch samples at 39 us and
  256 us, and the powerdown run at 113 us. After the comparator moved to p1e, the plates were
  swapped and the clock generator was shortened, the same settings stopped the ss_cold dc run
  at vin = -0.25 V at 441 us, and mismatch sample 5 failed its transient operating point at
  both inputs (signoff run of 25 December). The rows stand in signoff/pending until the cause
  is found.
- **Integration settings chosen again, once the decision was sound.** The leak from reltol
  5e-4 up was found while a bit could still flip or stay unresolved. With the comparator on
  p1e and the drawn ota, 133-clock dc runs at tt, vin = +0.25 V (99 decisions after ready,
  integrator states read 5 ns before each p1 and fitted as update = a * state + b * bit + c)
  gave:

  ==========================  ===============  ===================  =====================
  settings                    decision errors  iterations a clock   update residual, % of
                                                                    a step (OTA1, OTA2)
  ==========================  ===============  ===================  =====================
  reltol 3e-5, trtol 7        0                1,795                0.003, 0.16
  reltol 1e-3, trtol 1        0                1,928                0.003, 0.16
  reltol 5e-4, trtol 7        0                967                  0.002, 0.15
  reltol 1e-3, trtol 7        0                655                  0.003, 0.14
  reltol 3e-3, trtol 7        6                567                  36, 36
  ==========================  ===============  ===================  =====================

  The 3e-3 run used the first drawing of the ota, the others the present one. At 3e-3 the
  first integrator kept only 93 % of its state a clock. reltol 5e-4 with chgtol 1e-13 and
  trtol 7 passed both checks at about half the iterations of 3e-5, but in a signoff run with
  the drawn ota extracted three of the nine dc points stopped with 'timestep too small'
  (ff_hot at 93.8 us and 277 us, ss_cold at 504 us) and mismatch sample 1 at 39.1 us. The
  runs went back to reltol 3e-5 with the ota's schematic, where one dc point stopped (ss_cold,
  vin = -0.25 V, at 441 us), so the choice stays open (signoff/pending). The kit-cell
  sequencer needs trtol 1 in any case: at trtol 7, and with trapezoidal integration, the
  powerdown run at ff_hot ran to its end but ``ready`` never rose, as in the note on kit
  flip-flops above.
- **"Timestep too small" not cured by any setting tried.** The stops follow the settings
  and the circuit, not a place: mismatch sample 4 at vin = +0.25 V stopped at 1,074 us with
  reltol 5e-4 and trtol 7, sample 5 ran through; the powerdown run at ff_hot stopped at
  117.19 us with reltol 5e-4 and trtol 1, also with ``itl4=100``, at 42.97 us with
  ``rshunt=1e12`` and at 58.59 us with ``gmin=1e-10``. A bench clock with smooth tanh edges and
  no source breakpoints moved the stops to 58.60 us (powerdown) and 39.05 us (dc) and did
  not remove them. Every stop lies within a few tens of nanoseconds of a clock edge, with the
  step cut to 1.25e-19 s. The cause was found later (the notes on diverged Newton solves
  below).
- **A well diode could never converge at a short step.** ngspice's diode adds its charging
  current and conductance to the current it tests for convergence, against an absolute
  tolerance of 1 pA. At a step of 1 ps the 169 fF of an input's wells give 0.17 S, so the
  test asks for a node that moves by under 10 pV between iterations, and below about 10 fs
  it cannot pass at all. Once a clock edge had cut the step that far, the run could not
  recover, which is why the stops named a well diode so often. Fix: the wells' junction
  capacitance is a linear capacitor at its bias (``design/ota_wells.spice``), the diode keeps
  the leakage and forward conduction. The ss_cold dc run at vin = -0.25 V and the ss_cold
  wake run, both stopped before, then ran through at reltol 3e-5 (``signoff sim``, schematic).
- **"Timestep too small" remains at looser settings.** At reltol 5e-4 with the linear well
  capacitance, six of the nine dc points still stopped, each within 20 ns of a clock edge,
  either while the comparator regenerates or as p1 starts to rise. The same six runs gave
  the same stop times with the Sparse 1.3 solver in place of KLU, so the matrix solver is
  not the cause; with ideal resistors in place of the kit's r3_cmc resistors four of six
  still stopped, with the co-simulated sequencer replaced by sources two of five, and with
  truncation control switched off (trtol 1000) all six stopped earlier, so the step is cut by
  failed Newton iterations and not by the truncation error. The kit's PSP and resistor
  models have no limiting. One explanation that fits is that ngspice restarts a failed
  Newton solve from its last iterate and not from the last accepted point, and the
  compiled (OSDI) models, unlike the built-in ones, do not predict their terminal voltages,
  so one bad iterate at a clock edge is kept through every shorter step. A later trap
  confirmed it (the notes on diverged Newton solves below).
- **The stops follow the tolerance on small charges.** Where they happen the comparator's
  latch is regenerating, with its outputs still millivolts apart, or p1 has just started to
  rise. A charge of 100 fF at 1 mV is far below ``chgtol``, so ngspice's truncation check
  bounds such a step only by ``reltol`` times ``chgtol`` and lets it grow towards the
  latch's own time constant, where a backward-Euler step has no stable solution. Three dc
  runs (ideal resistors, 300 clocks) that all stopped at reltol 5e-4 with chgtol 1e-13 gave:

  ===================  =====================  ===============  ===================
  reltol, chgtol       reltol x chgtol (C)    runs stopped     Newton iterations
  ===================  =====================  ===============  ===================
  5e-4, 1e-13          5e-17                  3 of 3           about 250,000
  1e-4, 1e-14          1e-18                  1 of 3           556,000 to 578,000
  1e-3, 1e-15          1e-18                  0 of 3           425,000 to 509,000
  5e-4, 1e-15          5e-19                  0 of 3           569,000 to 622,000
  ===================  =====================  ===============  ===================

  The settings in use (3e-5 and 1e-13, 3e-18) take about 490,000. So a run stops less only
  when it takes more steps, and no setting found is both safe and faster. reltol 1e-3 with
  chgtol 1e-15 for every run stopped the wake run at tt (17.6 us) and the powerdown run at
  ff_hot (93.8 us), the two benches with the kit-cell sequencer, so the settings were kept.
- **Where the stops of the CI run on 4ff7c6c fall.** All five stopped runs stop at or just
  after the start of a falling edge of the bench's clock source (clk rising): dc at ss_cold
  at 50.781 us (13 periods exactly) and 316.425 us (81 periods and 19 ns), wake at tt at
  70.313 us (18 periods and 0.6 ns), power at tt at 39.063 us (10 periods) and powerdown at
  ff_hot at 125.000 us (32 periods). The dc run at ss_cold and vin = 0 V, replayed to 51 us
  from the CI run's deck (37 CPU-s), accepts the breakpoint itself as its last point, with
  no node moved by more than 2 mV over the five points before it; the next step then fails
  Newton's method at every length down to 1.25e-19 s, naming a well diode. itl4 = 100 does
  not carry it; each of trtol 20, chgtol 1e-14, gmin 1e-11, abstol 1e-11, vntol 1e-5 and a
  20 ns maximum step does (chgtol 1e-14 at 1.7 times the CPU, the 20 ns step at 1.3 times),
  and reltol 1e-4 stops at 31.27 us instead. So more iterations do not help, and a single
  replay cannot tell a cure from a moved stop; the settings stay (integration_settings in
  signoff/pending). ngspice's source fits the explanation in the note above: after a failed
  Newton solve the transient loop cuts the step without restoring the node voltages of the
  last accepted point, and the OSDI load evaluates the compiled models at the node voltages
  of the last iterate, while the built-in devices predict theirs from the accepted states.
  A failed solve at a clock edge would then poison every shorter retry. The trap in the next
  note confirmed it, and no setting of ngspice 45 was found that restores the accepted voltages.
- **'Timestep too small' is a Newton solve that diverged, and retries that start from it.**
  A trap on the first invalid floating-point operation (a library preloaded into ngspice for
  the diagnosis, not part of the project) stopped each replayed run inside the compiled PSP
  model, evaluated at node voltages of 1e6 V and more: power at tt (39.06 us), dc at ss_cold
  and 0 V (50.78 us) and wake at tt (70.31 us). From there every node is NaN, which
  ngspice's ngdebug reports as 'node vcm is nan'. After a failed solve ngspice cuts the step
  and starts again from the last iterate, and the compiled models are evaluated at that
  iterate, so once it has diverged every shorter step fails as well. This is why no
  tolerance or iteration limit helped.
- **Clock edges crossed in one step.** In the power and dc runs above, the step that diverged
  was the first after a falling edge of the clock source, and it was 10 ns long: ngspice's
  pulse source had not set the breakpoint at the end of that edge. The harness clock alone
  skips it at the 10th, 13th and 15th falling edge, and the accepted edge time then lies an
  ulp or two below the period multiple. Fix: the harness clock is a piecewise-linear source
  written by ``benches/clock_pwl.py``, whose breakpoints are its own corner times. The power
  run at tt (49.2 uW) and the powerdown run at ff_hot (367.7 nA) then ran through, with the
  same Newton iteration count in the dc run at tt (``signoff sim``, schematic).
- **Latches regenerating within one long step.** With the piecewise-linear clock alone the
  wake run at tt still stopped at 70.31 us, where a 0.8 ns step crossed the clock edge while
  the sequencer's counter flip-flop (a kit cell) switched, and the ss_cold dc runs stopped 18
  to 19 ns after an edge (433.6 us at -0.25 V, 675.8 us at 0 V), where a 2.1 ns step met the
  comparator's latch and SR latch as they regenerated. Newton's method wandered through the
  latch nodes for tens of iterations and diverged. Fix: the clock's falling edge is drawn in
  eight pieces and its low level repeated every nanosecond from 3 to 30 ns after it, so each
  corner is a breakpoint after which ngspice restarts with a short step, in the window where
  the flip-flops, the clock generator and the comparator switch. All three runs then ran
  through (``signoff sim``, schematic), at the cost of 12 % more Newton iterations in the dc
  run at tt (546,831 against 486,490) and 40 % more time points.
- **Wake bench's operating point failed at ss_cold.** With the outputs started at vdd and the
  wells at vcm, gmin and source stepping both failed. Fix: ``rshunt=1e11`` (10 pA at 1 V on
  each node, against bias currents of 300 nA and more), first in that bench alone and now in
  ``benches/harness.spice`` (next note).
- **Mismatch sample 5 failed its operating point in dc.** In power-down the OTAs' first-stage
  and Miller nodes float as well as the summing nodes and outputs, and with the mismatch of
  sample 5 gmin and source stepping both failed at vin = +0.25 and -0.25 V ('singular matrix'
  at OTA2's Miller node), in every CI run. Fix: the 1e11 Ohm shunt of the wake bench moved into
  ``benches/harness.spice`` for every whole-circuit bench. In the CI run of 25 December on
  845a188 all 16 mismatch runs then ran through.
- **Wake figures printed after a stopped run.** The figures were built from measures of a run
  that had stopped, and a first test of the run's length used ``<``, which ngspice's control
  language reads as a redirection. Fix: the run's last time is compared with ``lt`` and a short
  run prints nan.
- **Logic current read with the wrong sign.** The power benches took the sequencer's current
  as minus the current of its metering source, which already flows into the logic, so the
  logic current read -276 nA in power-down. Fix: the sign; the power-down figure itself, from
  the supply source, was right.
- **Power-down current 358 nA at ff_hot (limit 300 nA).** With enable low and the
  clock running, the kit-cell sequencer draws 276 nA at 1.32 V and 85 C, against 83 nA for the
  analog blocks. Cause: leakage of the synthesised kit cells, most of it in the six counter
  flip-flops and their decode. A counter on its own rail, cut by a PMOS header while bias_en
  is low and clamped to vss, with its clock gate on vdd and its outputs gated by the
  synchroniser, drew 90.9 nA at ff_hot with the sequencer alone held in power-down (plain
  ngspice on a deck of its own), which would bring the total near 174 nA. It is not in the
  design: every whole-circuit run with it stopped with 'timestep too small' within a
  nanosecond of a clock edge (powerdown at 11.7 to 39.1 us at the three corners, wake at tt
  5 ns after enable), and the sequencer alone stopped the same way whenever the clocked
  counter's rail was not held by a source (a header, a 1 Ohm or 1 kOhm resistor, extra rail
  capacitance), at every tolerance, method, cshunt and iteration limit tried. With an ideal
  source on the rail it ran through. Fix, once the harness clock had its breakpoints: the
  counter and its output flip-flops on a rail cut by a PMOS header, with a 2 pF decoupling
  capacitor, held in reset by the synchronised enable and isolated by always-on gates
  (``design/sequencer_kit.spice``). The powerdown run at ff_hot then gave 181.7 nA, of which
  95.7 nA is the sequencer (``signoff sim``, schematic).
- **Bench harness lost its bit load.** An edit of ``benches/harness.spice`` that moved the
  integration option replaced everything after it, so for some runs the macro's bit output had
  no load and no bench buffer. Those runs (among them the first tests of the power-gated
  counter and of a 1 pS shunt on every node) were discarded. Fix: the bit load restored;
  every figure in the README comes from runs made after it.
- **Kit-cell benches stopped at the enable edge at reltol 3e-4.** With the harness at reltol
  3e-4 the power run stopped at 2.0056 us, the powerdown run at ff_hot at 150.001 us and the
  wake run at ss_cold at 5.0137 us, each with 'timestep too small' within 14 ns of an edge of
  enable, where the counter's header turns on or off and the bias starts or stops. The same
  reltol carried every co-simulated dc run tried (ss_cold at three inputs, tt at -0.25 V with
  its mismatch samples), where enable enters the co-simulated sequencer. Fix: reltol 3e-4 only
  in ``benches/sequencer_cosim.spice``; the kit-cell benches keep the harness's 1e-4, at which
  all five ran through (``signoff sim``, 26 December).
- **d_cosim cannot run twice in one ngspice run.** A second ``tran`` in the same deck
  found the Icarus run already finished and the sequencer ports at zero. Fix: one transient a
  deck; the CPU profile compares two decks of different length.

OTA and bias
------------

- **OTA branch currents 14 % from final 20 us after enable (wake_bias, limit 2 %).** The wake
  bench at ss_cold (schematic) printed 14.1 %: the common-mode share of the loads (xm3c, xm4c)
  14 %, the second-stage sources (xm9, xm10) 10 %, the tail 2 %, the amplifier header 2.7 % and
  the bias cell's mirrors 0.08 %. A probe run of the same bench that saved bo, ibias, the
  outputs and the reset showed the cause. bo starts at vdd and reached the second stage's
  threshold only through 1 MOhm and about 5 pF (the 1 pF filter capacitor and the gates), so
  the second stage conducted only 10 to 15 us after enable. The outputs then fell from vdd to
  vcm and kicked bo 20 mV low through the gate-drain capacitance of xm11 and xm12, and bo
  recovered with a time constant of 4.8 us. Its charging current through the resistor was drawn
  from ibias and moved the tail by 2 %, which the load's common-mode share, the difference of
  the tail and the fixed loads, turned into 14 %. The reset state was not a cause: the readings
  taken in reset (25 to 35 us) ran exponentially towards the value read in conversion. Fix: the
  gate resistor is 200 kOhm and the capacitor is gone. The same bench then gave 0.25 % at
  ss_cold, the rest of it the difference between one side's current in reset and in conversion.
  ota1's common-mode phase margin fell from 65.0 to 64.3 degrees at ff_hot on the schematic. On
  the extracted layout with wide fingers it is 60.5 degrees at ff_hot, 63.8 at tt and 62.8 at
  ss_cold, with one unity crossing at 1.0 to 1.5 MHz. wake_well_junction rose from 0.045 to
  0.124 V at ss_cold (schematic, limit 0.3 V). Its cause was not traced.
- **Wake bench read every OTA current as the bias cell's last one on the extracted ota.** The
  bench read the OTA branches by device name, and the extracted ota's devices are renumbered
  fingers. Each missing vector left the previous one in place, so every OTA branch repeated
  the reading of the bias cell's last mirror (0.29 uA) and could have passed. Fix: the OTA
  branches are read from replicas on the ota's node voltages (``benches/ota_branches.spice``),
  and the vector is cleared before each reading, so a missing one reads zero and prints nan.
- **wake_bias missed on the extracted ota with wide fingers at ss_cold, still open.** With
  narrow fingers the wake run on the extracted ota stopped with 'timestep too small' at a clock
  edge (39.06 us naming OTA1's well diode dwp1 with the old gate filter, 50.78 us naming vcm
  with the 200 kOhm resistor). With wide fingers it ran through and printed 15.2 %, against
  0.018 % at ff_hot. The tail was 0.68 % and xm9 0.92 % from final, but the common-mode share
  of the loads (xm3c, xm4c) carried only 0.146 uA against 0.42 uA on the schematic, so the
  tail's difference reached it twenty times over. The drawn loads leave the common-mode loop
  near the end of its range at ss_cold, where ota1 prints an output common-mode error of 33.6
  mV (10.9 mV with narrow fingers). The load split of the drawn ota is still to be matched to
  the schematic's.
- **Second common-mode crossing near 10 MHz in the bench.** On the extracted ota with narrow
  fingers the common-mode return ratio of the ota1 bench crosses unity a second time at 7 to 16
  MHz in some cases, and the bench then prints the phase margin at that crossing. With the old
  gate filter this happened at tt and ff_hot and in 5 of 8 mismatch samples at tt (cm_pm_deg
  from -159 to 124). With the 200 kOhm gate resistor the three corners have one crossing, but 2
  of 8 mismatch samples at tt still cross at 6.9 and 9.3 MHz (2.0 and -107 degrees). A
  transient of the same decks with a 10 mV step at the amplifier's reference input gave the
  same response in sample 7 (-107 degrees) as in sample 1 (64.9 degrees): the output common
  mode peaked at 12.2 and 12.0 mV and settled to 10.2 mV, moving by under 0.07 mV from 4 to 6
  us after the step. The second crossing is therefore taken to be an error of the bench's
  two-run estimate under mismatch, not of the loop. With wide fingers and the 200 kOhm resistor
  the three corners and the 8 mismatch samples at tt show one crossing (61.9 to 64.8 degrees in
  the samples). The estimate itself is unchanged.

- **Wells forward-biased when waking from a long sleep.** With the clock stopped in phi2 the
  summing nodes had no path to vcm, and the floating outputs leak towards vdd. On enable the
  outputs return to vcm and Ci1 pulls both wells down by the same step, forward-biasing the
  pair's source-to-well junction; the integrator reset shorted the nodes in pairs and kept
  that common-mode error. Fix: while bias_en and the integrator reset are both high, each
  summing node is tied to vcm through a transmission gate (``tie`` in
  ``design/mica_delta.spice``); the wake bench starts from the drifted state and prints
  ``well_forward_v`` from enable (project row wake_well_junction).
- **Pair forward-biased for tens of us after enable.** The tail current turns on within
  0.5 us, but the replica alone took tens of us to pull the pair gates (about 20 pF) down
  from their power-down level, so the tail forward-biased the source-to-well junction
  (0.48 to 0.59 V in the wake bench). Fix: a half-width replica compared with a quarter of its
  final current pulls vgb down until it is within about 30 mV of its final value.
- **Source forward of the well in power-down at ss_cold.** vgb parked at vdd left the pair's
  gate current (0.3 nA an OTA at tt) no path but the floating tail, which held the source
  0.38 V forward of the well. Fix: vgb is parked at vcm, next to the wells.

- **Power-down leakage of 4.3 uA at ff_hot.** vgb pulled to vdd forward-biased the replica's
  drain into its well at vcm. Fix: an NMOS switch cuts the replica drain in power-down.
- **CMFB saturated (100 to 235 mV common-mode error).** The split of the first-stage load did
  not match the tail mirror ratio. Fix: five fixed load units and one CMFB unit against a
  four-unit CMFB tail.
- **Common-mode loop gain read as 1e-3.** The sense resistors sit inside the OTA, so an
  injection at the pins never broke that loop. Fix: the loop is broken at the OTA's own vcm
  input and the return ratio is taken at the sense node.
- **Loop-gain bench resonated.** The bench-only inductor that gives the summing nodes a DC
  path resonated with Ci1 near 80 Hz. Fix: a larger element and crossings taken at the last
  unity crossing.
- **The drawn ota made every whole-circuit run several times slower.** Magic extracts each
  finger as its own transistor, and the first drawing had 0.5 um fingers on the l = 8 um
  current sources and 5 um fingers elsewhere: 336 transistors an OTA against 29 in the
  schematic, more than the rest of the modulator together. A 133-clock dc run at reltol 1e-3
  went from 142 s to 517 s (not on an idle machine, so the ratio is rough). Fix: 15 and 16 um
  fingers in the pair and the output stage, 1 um units for every l = 8 um current source as
  for the bias diode, so their ratios stay exact; 155 transistors an OTA.
- **Drawn first-stage loads starved the CMFB branch at ss_cold.** The loads were first redrawn
  with 2 um fingers while their mirror (xm15, xm20, xmnb) kept 1 um ones, and the narrow-width
  difference moved the fixed share of the load, so the CMFB branch carried 0.146 uA against
  0.42 uA on the schematic, the output common mode was 33.6 mV off and wake_bias read 15.2 %
  at ss_cold. Fix: the loads back on 1 um fingers like their mirror (11.4 mV against 10.9 mV
  on the schematic, ota1 at ss_cold); 165 transistors an OTA.
- **ota1 and ota2 operating point lost at ss_cold with the wide fingers.** Gmin and source
  stepping failed and left the outputs near a rail (stage-1 output 0.09 V, common-mode error
  450 mV), although either half of the finger change alone converged. Fix: both benches start
  the search with the OTA outputs at vcm (.nodeset); ota1 then gives 63.6 dB and 73 deg at
  ss_cold, as before.

Comparator and clock generator
------------------------------

- **Clock-generator leakage of 124 nA at ff_hot.** Long NMOS devices in the delay chain
  tunnel through the gate (about 3.8 nA/um2 when on) and leak more off than minimum ones.
  Fix: every NMOS at minimum length, PMOS at 0.25 um or longer.
- **Fewer clock-generator steps, same CPU time.** A first cut of the shorter clock generator
  drove every complement and steered phase from internal nodes in parallel (88 transistors
  against 50). It took 14 % fewer time points a clock in the clockgen bench and 9 % fewer
  Newton iterations in a 60 us whole-circuit run at tt, but the run took as long, because
  every added transistor costs device evaluation at each iteration. It also leaked 14.3 nA at
  ff_hot. Fix: the complements hang on the phase outputs, and only the steered phases take
  p2's inputs (62 transistors, 11.0 nA).
- **Long-PMOS delay chain glitched the idle steered phase.** A chain of inverters with 2.6
  and 8.5 um PMOS and feedback devices, in place of the MIM delay nodes, put 22 mV on the
  idle steered phase and leaked 16 nA at ff_hot for 8 % fewer time points. Not used.
- **"Timestep too small" at a clock edge in the clockgen bench.** Run with the whole-circuit
  settings (reltol 3e-5, trtol 7, chgtol 1e-13) in place of its own, two of about a dozen
  sizings of the new clock generator stopped at a clock edge with the step cut to
  1.25e-19 s, naming the bench's clock node. The cause is not known, and it looks like the
  step-control fragility of design review V3. The sizing that landed ran through with those
  settings at tt, ss_cold and ff_hot, and the bench's own settings are unchanged.
- **RC delay nodes gave more time points, not fewer.** A first cut of the leaner clock
  generator (48 transistors) took its four delays from rppd resistors into 100 fF MIM
  capacitors, driven from the outputs. The RC spreads only about 1.5 times over the corners,
  but the NAND gates that read the exponential ramps switched slowly at ss_cold (4.7 ns from
  the ramp's midpoint to the fall of p2, against 1.1 ns at ff_hot), so the non-overlap still
  spread about twice. The exponential tails kept the step short for tens of nanoseconds, and
  the bench took 664 to 680 time points a clock against 631. Fix: each delay node is charged
  at a nearly constant current through one weak PMOS with its gate at vss.
- **Release nodes driven from p1 and p2 spread the non-overlap.** With the release nodes
  charged by weak inverters on p1 and p2, so that they ramp while p1b and p2b switch, the
  non-overlap was 2.29 and 2.04 ns at ff_hot and 5.66 and 5.27 ns at ss_cold, a spread of
  2.5 times. Fix: the release nodes follow p1b and p2b, the last outputs of a phase, through
  the weak PMOS (a spread of 1.7 times).
- **Faster last edges cost Newton iterations.** Widening the drivers of p1e, p1, p1b and p2b
  shortened the last output at ff_hot from 12.7 to 12.4 ns, but the dc run at tt (vin =
  0.25 V) took 519,388 Newton iterations against 502,227 without it. Wider NMOS stacks that
  are off in power-down took the leakage at ff_hot to 11.75 nA. Fix: only the PMOS of the two
  gates that start a phase were widened, since their edges start the settling (12.3 ns,
  497,610 iterations, 10.4 nA).
- **"Timestep too small" at a clock edge in the clockgen bench, again.** Two sizings of the
  leaner generator (lead capacitors 5.8 um square, and every inverter at 0.25/0.6 um) stopped
  at 4.406 us, the second rising clock edge, with the step cut to 1.25e-19 s and the node clk
  named, one at tt and one at ss_cold. The other corners ran through. The cause is not known,
  as in the note above, and every other sizing ran through at all three corners.
- **Comparator hysteresis of a few mV.** The NAND latch loaded the two latch outputs with a
  gate capacitance that depends on the stored state. Fix: two-inverter buffers before the
  NAND latch.
- **Comparator offset sigma 9.2 mV.** Fix: a 2/1 um pair and a 1/0.25 um latch (6.4 mV), at
  the cost of more kickback (12.7 mV a side at tt).

Switches
--------

- **Top-plate switch at w = 2 um missed the switch row at ss_cold (135 uV).** The share of
  its charge injection left on the plate depends on the bottom switch's Ron near mid-rail.
  Fix: input switch at 4 um, top-plate switch at 1 um.
- **Transmission-gate Ron wrong at w = 8 um.** The kit model loses drive in a PMOS finger of
  24 um. Fix: single-finger switches stop at w = 4 um.
- **False 0.2% gain error in the switch bench.** The bench read the plate after both switches
  had opened, so the bottom switch's injection split over the plate parasitics. Fix: read
  between the top-plate and bottom-plate edges.

Sequencer
---------

- **Testbench did not compile.** Icarus 13 stops at an unpacked array parameter ("sorry:
  unpacked array parameters are not supported yet"). Fix: the pulse widths and the points of
  the wake at which pulses start are plain variables.
- **Failure times printed a thousand times too large.** ``%t`` prints in the simulation
  precision (ps), not in the module's time unit. Fix: ``$realtime`` printed with ``%.0f``,
  which gives ns.
- **Decoded reset and ready could glitch.** rst_int and ready were decoded from the counter
  (count < 8, count == 32), so skew between its flip-flops at the steps from 15 to 16 and
  from 31 to 32 could pulse rst_int high in conversion. Fix: both are flip-flops of the
  counter, set on the edges that take the count to 8 and to 32, and each passes one
  isolation gate whose other input is the synchronised enable. The two inputs of a gate never
  change in opposite directions, so neither output can glitch.
- **Switched rail stayed up in power-down.** The first netlist of the counter's rail gave the
  header's drain and source areas as the width times 0.34 without a unit, 0.34 mm² in place of
  0.34 um². After enable fell the rail stayed near 1.3 V, fed by 213 nA through the cut
  header, and the sequencer alone drew 300 nA at ff_hot (own deck). Fix: the junctions of a
  1 um device. The rail then falls to 26 mV within 10 us and the sequencer alone draws 96 nA.
- **'Timestep too small' on the falling clock edge with the switched rail.** The first wake
  run at tt with the counter on its switched rail stopped at 83.98 us, 0.5 ns into a falling
  edge of clk, naming vcm. The harness clock has its breakpoints along and after the rising
  edge only, and the counter's flip-flops, now on a rail of their own, also switch on the
  falling edge. The same deck, run to 90 us, ran through both with a source in place of the
  header and with the rising edge's breakpoints added to the falling edge. Fix: the benches
  with the kit-cell sequencer include a breakpoint source at 0 V with those corners
  (``build/clock_marks.spice``, written by ``benches/clock_pwl.py --marks``), so the clock
  of the other whole-circuit benches is unchanged. The powerdown run at ff_hot ran through
  with and without it, and the wake runs at all three corners then ran through as well.

Sequencer flow
--------------

- **Power grid refused a small core.** At 30 % utilisation the sequencer's core was 44 um
  wide, and the stock power grid stopped with PDN-0185 because its TopMetal1 straps need
  40 um of width after a 13.6 um offset. Fix: ``CORE_UTILIZATION = 15`` in
  ``flow/config.mk``, which gives a core about 63 um wide.
- **Asynchronous ports left unconstrained.** With only a maximum delay from ``enable`` and
  ``rst_n``, OpenSTA's ``check_setup`` reported both inputs without an input delay and
  ``bias_en`` as an unconstrained endpoint. Fix: zero input and output delays against
  ``clk`` on those ports in ``flow/sequencer.sdc``, under the 10 ns maximum delay and with
  hold not timed from them.

Loop model
----------

- **OTA noise at the wells off by up to three decades.** The first model bench ran .noise in
  the same deck as the capacitor probes, the step sources and the gm-curve copy of the pair.
  At ss_cold the flicker coefficient read 2.9e-7 V² against 9e-11 at tt, and with the narrow
  pair of the planted fault the input-referred density at 1 Hz moved between 1.5e-7 and
  1.3e-6 V²/Hz when only the reference sources changed from a constant to a PWL of the same
  DC value. Removing the probes alone gave 7.2e-10, as the ota1 bench does. The summing nodes
  close their DC loop through the bench's 1e15 H inductors, and the low-frequency solution of
  that loop is ill-conditioned enough for any added branch to move it. Fix: the noise runs in
  a deck of its own, the circuit of ``benches/ota1.sp`` with nothing added.
- **GBW read as 220 MHz with a weak pair.** With the pair ten times narrower the well-to-
  output feedthrough through the pair's capacitances holds the gain near 6 from 1 to 10 MHz,
  so the last unity-gain crossing lay at 220 MHz (the ota1 bench's own gbw_mhz read 174 MHz).
  The fitted summing-node capacitance came out at 900 pF and the model failed for the wrong
  reason. Fix: the GBW is the gain-bandwidth product over the single-pole region (gain between
  10 and a tenth of its DC value), and the bench stops when the fit gives more than four times
  Ci1 at the summing node.
- **Second integrator swung to 0.45 V in the model at ss_cold.** The summing-node
  capacitance fitted from the first integrator's step (6.5 pF, which also carries the OTA's
  second pole) was used for both integrators. Beside Ci2 of 0.55 pF it left the second loop's
  time constant at 1.25 us in a 1.95 us phase, so the second integrator settled to within 21 %
  only and the -6 dBFS tone swung OTA2 to 0.45 V against 0.26 V in the ideal loop. Fix: the
  second integrator gets its own GBW, rate and summing node from a reference step in the
  circuit of ``benches/ota2.sp``, which gives 1.8 pF and 0.28 V at ss_cold.
- **Agreement run stopped at ss_cold.** The transistor run of the agreement bench at ss_cold,
  vin = +0.25 V, stopped with 'timestep too small' at 617.2 us, 121 clocks into the counted
  window, with the step cut to 1.25e-19 s and ngspice naming OTA1's well diode dwp1. Its deck
  is the dc bench's, line for line, so the stop is of the kind that design review V3 leaves
  open (see the notes above), and the bench exits non-zero as it must. Up to the stop
  the transistors gave 91 ones in 121 clocks (0.752) and the model 0.75 over its 256. No fix:
  the integration settings are shared by every whole-circuit run and are not changed for one
  bench, so the row stays in signoff/pending.
- **Planted narrow-pair fault crashed instead of failing.** In the CI run of 25 December the
  model bench on the copy with the narrowed pair gave 68.5 dB at tt and 68.3 dB at ff_hot,
  but its ota deck failed the transient's operating point at ss_cold, and a crash is no
  catch. The step ran after the DC sweeps, so its operating point started from the end of a
  sweep. The step now runs before the sweeps, from the rest state, and solves (the clean
  bench gives the same figures as before), but with the narrowed pair every point of the DC
  sweeps at ss_cold failed Newton's method at the harness's reltol of 3e-5 (even with 500
  iterations a point) and fell back on a transient operating point, which took ten minutes
  and failed at one point. At reltol 1e-3 the same sweeps solve in 24 s. The sweeps, which
  the fit reads for the gm curve and the clipping levels, now run at 1e-3; the operating
  point, AC and step stay at the harness's setting (clean model bench: vlin moves in its
  fifth digit, SNDR by 0.06 to 0.09 dB through the seeded noise). The narrowed pair's ota
  then had a DC gain of 78 in one of its two AC runs at ss_cold, below the gain of 10 times
  ten that the GBW fit needed; for a DC gain below 100 the fit now reads DC gain times the
  -3 dB frequency (test in tests/test_model.py). With both, the planted fault's model bench
  gives 68.6, 68.6 and 68.3 dB at tt, ss_cold and ff_hot (``signoff sim`` on a patched copy).
