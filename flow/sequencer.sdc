current_design sequencer

# CLOCK
# The modulator clock, 256 kHz with a 50 % duty cycle.
set clk_period 3906.25
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SYNCHRONOUS OUTPUTS
set synchronous [get_ports {clk_en rst_int ready}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $synchronous
set_output_delay -clock clk -min 0 $synchronous

# ASYNCHRONOUS INPUTS
# enable and rst_n arrive at any time. Their fall clears every register at once, and their
# rise is taken by the two-flop synchroniser while the counter's clock gate is still shut,
# so removal is not timed from them. Their delay is bounded at 10 ns instead, well inside
# one phase of the clock, and the zero port delays only tie them to the clock.
set asynchronous [get_ports {enable rst_n}]
set_input_delay -clock clk 0 $asynchronous
set_output_delay -clock clk 0 [get_ports bias_en]
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
