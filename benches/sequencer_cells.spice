* Sequencer as its synthesised kit-cell netlist, with its supply current metered
.include ../build/rtl/sequencer_cells.spice

.subckt sequencer clk enable rst_n bias_en rst_int clk_en ready vdd vss
vlogic vdd vdd_logic 0
xcells clk enable rst_n bias_en rst_int clk_en ready vdd_logic vss sequencer_cells
.ends sequencer
