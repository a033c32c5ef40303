* Whole-circuit harness: supply, references, clock, enable and the bit's load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/mica_delta.spice

.param period=3.90625u

vsup vdd 0 {vdd}

* REFERENCES THROUGH 100 OHM
vvcm vcm_src 0 0.6
vrefp refp_src 0 0.85
vrefn refn_src 0 0.35
rvcm vcm_src vcm 100
rrefp refp_src refp 100
rrefn refn_src refn 100

* INPUT THROUGH 1 KOHM A SIDE
rinp inp_src inp 1k
rinn inn_src inn 1k

* CLOCK AND CONTROLS
* clk rises at the start of each period, so phi1 is the first half. The source is piecewise
* linear because ngspice's pulse source dropped the breakpoint at the end of some edges: the
* next step then crossed the whole edge, Newton's method failed, and every shorter retry
* started from the failed iterate and ended in 'timestep too small'. The script that writes
* it (benches/clock_pwl.py, run by make) also keeps the steps short where the latches switch.
* Sources drive the pins through the output resistance of a small logic driver.
.include ../build/clock_pwl.spice
renable enable_src enable 1k
rreset rst_n_src rst_n 1k

xdut vdd 0 inp inn vcm refp refn clk enable rst_n bit_out ready mica_delta

* BIT LOAD
* route and one logic input
cbit bit_out 0 25f

* INTEGRATION
* Gear, because trapezoidal steps stalled at clock edges with the kit-cell sequencer. reltol
* 1e-4 in place of the configuration's 3e-5 takes a quarter of the Newton iterations off a
* clock; the co-simulated runs loosen it further (sequencer_cosim.spice). trtol 7 holds the
* kit flip-flops now that the clock's breakpoints keep the step short across its rising edge;
* at trtol 1 the wake run took half as long again.
.option method=gear reltol=1e-4 trtol=7

* OPERATING POINT
* Every bench starts in power-down or in the drifted state after a long sleep, where the OTAs'
* outputs, first-stage and Miller nodes float, and the operating point failed with gmin and
* source stepping (the wake run at ss_cold, mismatch sample 5 in dc). A 1e11 Ohm shunt on every
* node, 10 pA at 1 V against bias currents of 300 nA and more, lets it solve. On a 5 pF summing
* node it leaks under 1e-5 of the integrator's state a clock, and it adds about 2 nA to the
* supply current in power-down.
.option rshunt=1e11
