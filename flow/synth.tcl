# Synthesis of the sequencer to kit cells, for the transistor-level benches.
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SEQUENCER_OUT)

read_liberty -lib $liberty
read_verilog -sv rtl/sequencer.sv

# The counter keeps its own module, so that its cells can be put on the switched rail.
setattr -mod -set keep_hierarchy 1 sequencer_counter
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
tee -o $out/sequencer_stat.txt stat -liberty $liberty
write_json $out/sequencer.json
write_verilog -noattr $out/sequencer_netlist.v
