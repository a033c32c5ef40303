* Sequencer RTL through d_cosim (Icarus), bridged to the supply levels
* adc_bridge has one threshold: an unknown clock level would count as two rising edges in the RTL.
.subckt sequencer clk enable rst_n bias_en rst_int clk_en ready vdd vss
ain [clk enable rst_n] [dclk denable drst_n] seq_in
aseq [dclk denable drst_n] [dbias_en drst_int dclk_en dready] seq_rtl
aout [dbias_en drst_int dclk_en dready] [bias_en rst_int clk_en ready] seq_out
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
.ends sequencer

* STEP CONTROL OF THE LONG RUNS
* ngspice lowers trtol to 1 in a circuit with XSPICE devices unless xtrtol is set. chgtol
* 1e-12 let the integrators leak (doc/failures.rst). reltol 3e-4 in place of the harness's
* 1e-4 takes a fifth of the Newton iterations off a clock and moves the integrators' updates
* by under 2e-4 of a step against a 1e-5 run. The kit-cell benches keep 1e-4, because at 3e-4
* their runs stopped at the enable edge.
.option reltol=3e-4 chgtol=1e-13
.control
set xtrtol=7
.endc
