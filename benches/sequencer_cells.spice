* Sequencer as its synthesised kit-cell netlist, with its supply current metered
.include ../build/rtl/sequencer_cells.spice
.include ../design/sequencer_kit.spice

* BREAKPOINTS AFTER THE FALLING CLOCK EDGE
* The counter's flip-flops on their switched rail switch on both clock edges, and the wake
* run at tt stopped with 'timestep too small' 0.5 ns into a falling edge of clk without them.
.include ../build/clock_marks.spice

.subckt sequencer clk enable rst_n bias_en rst_int clk_en ready vdd vss
vlogic vdd vdd_logic 0
xcells clk enable rst_n bias_en rst_int clk_en ready vdd_logic vss sequencer_kit
.ends sequencer
