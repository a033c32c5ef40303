* Kit-cell sequencer with its counter on a switched rail
.subckt sequencer_kit clk enable rst_n bias_en rst_int clk_en ready vdd vss
xcells clk enable rst_n bias_en rst_int clk_en ready vdd vss vdd_counter sequencer_cells

* COUNTER RAIL
* The header is cut while bias_en is low, and the counter's rail then falls to a few mV.
xsleep sleep bias_en vdd vss sg13g2_inv_1
* 1 um at minimum length leaks 4 nA off at ff_hot and refills the decoupling capacitor
* within 50 ns of a count at ss_cold.
xheader vdd_counter sleep vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* About 2 pF, which holds the rail's drop at a count to 76 mV at ss_cold. With 1 pF it
* dropped 0.18 V at ff_hot.
xdecap vdd_counter vss cap_cmim w=36u l=36u
.ends sequencer_kit
