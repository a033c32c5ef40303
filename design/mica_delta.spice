* mica-delta top level
.include cmim_arrays.spice
.include ota_wells.spice

.subckt mica_delta vdd vss inp inn vcm refp refn clk enable rst_n bit ready

* SEQUENCER AND ITS DRIVERS
* The sequencer subcircuit comes from the bench: d_cosim in long runs, kit cells in wake and power-down.
* Its outputs drive the bias and the clock generator's gate directly. The reset and tie lines
* each fan out to eight switch gates of both polarities, so each gets an inverter pair.
xseq clk enable rst_n bias_en seq_rst_int clk_en seq_ready vdd vss sequencer
xinv_rstb rstb seq_rst_int vdd vss sg13g2_inv_1
xinv_rst rst rstb vdd vss sg13g2_inv_1
xnand_tie tieb bias_en seq_rst_int vdd vss sg13g2_nand2_1
xinv_tie tie tieb vdd vss sg13g2_inv_1
xbuf_ready ready seq_ready vdd vss sg13g2_buf_1

* BIAS, CLOCK AND COMPARATOR
xbias vdd vss bias_en vcm iota1 iota2 icm1 icm2 vgb bias
xclk vdd vss clk clk_en q p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db p2n p2nb clockgen
* The comparator decides on the early phase 1, after p2d and p2n have fallen. Clocked
* from clk, ahead of the phase 2 fall, a new bit swapped the references on the sampling
* capacitors while their top-plate switches were still turning off, and up to 6 % of a
* step of charge reached the summing nodes whenever the bit changed.
xcmp vdd vss o2p o2n p1e q qb comparator
xbuf_bit bit q vdd vss sg13g2_buf_1

* FIRST INTEGRATOR
* Cs1 is shared by input and reference, so b1 equals a1 by construction.
xs1_inp inp b1p p1 p1b vdd vss tgate w=4u l=0.13u
xs1_inn inn b1n p1 p1b vdd vss tgate w=4u l=0.13u
xs1_rpp refp b1p p2d p2db vdd vss tgate w=1u l=0.13u
xs1_rnp refn b1p p2n p2nb vdd vss tgate w=1u l=0.13u
xs1_rpn refp b1n p2n p2nb vdd vss tgate w=1u l=0.13u
xs1_rnn refn b1n p2d p2db vdd vss tgate w=1u l=0.13u
xs1_tvp vcm t1p p1e p1eb vdd vss tgate w=1u l=0.13u
xs1_tvn vcm t1n p1e p1eb vdd vss tgate w=1u l=0.13u
xs1_tsp t1p s1n p2e p2eb vdd vss tgate w=1u l=0.13u
xs1_tsn t1n s1p p2e p2eb vdd vss tgate w=1u l=0.13u
xcs1p t1p b1p cmim_x8
xcs1n t1n b1n cmim_x8
* The integrating capacitors have their bottom plate (MINUS) on the OTA output, so its
* parasitic to the substrate loads the output and not the summing node and wells.
xci1p s1n o1p cmim_x32
xci1n s1p o1n cmim_x32
xota1 vdd vss s1p s1n o1p o1n vcm iota1 icm1 vgb ota
xwells1 s1p s1n vss ota_wells

* SECOND INTEGRATOR
xs2_op o1p b2p p1 p1b vdd vss tgate w=1u l=0.13u
xs2_on o1n b2n p1 p1b vdd vss tgate w=1u l=0.13u
xs2_vp vcm b2p p2 p2b vdd vss tgate w=0.5u l=0.13u
xs2_vn vcm b2n p2 p2b vdd vss tgate w=0.5u l=0.13u
xr2_vp vcm c2p p1 p1b vdd vss tgate w=0.5u l=0.13u
xr2_vn vcm c2n p1 p1b vdd vss tgate w=0.5u l=0.13u
xr2_rpp refp c2p p2d p2db vdd vss tgate w=0.5u l=0.13u
xr2_rnp refn c2p p2n p2nb vdd vss tgate w=0.5u l=0.13u
xr2_rpn refp c2n p2n p2nb vdd vss tgate w=0.5u l=0.13u
xr2_rnn refn c2n p2d p2db vdd vss tgate w=0.5u l=0.13u
xs2_tvp vcm t2p p1e p1eb vdd vss tgate w=0.5u l=0.13u
xs2_tvn vcm t2n p1e p1eb vdd vss tgate w=0.5u l=0.13u
xs2_tsp t2p s2n p2e p2eb vdd vss tgate w=0.5u l=0.13u
xs2_tsn t2n s2p p2e p2eb vdd vss tgate w=0.5u l=0.13u
xcs2p t2p b2p cmim_x2
xcs2n t2n b2n cmim_x2
xcr2p t2p c2p cmim_x1
xcr2n t2n c2n cmim_x1
xci2p s2n o2p cmim_x4
xci2n s2p o2n cmim_x4
xota2 vdd vss s2p s2n o2p o2n vcm iota2 icm2 vgb ota
xwells2 s2p s2n vss ota_wells

* RESET
* Both shorts keep each side's common-mode charge, so the summing nodes are also tied to vcm
* while the bias runs and reset is asserted, to clear a well level that drifted in power-down.
xr1_out o1p o1n rst rstb vdd vss tgate w=0.5u l=0.13u
xr1_sum s1p s1n rst rstb vdd vss tgate w=0.5u l=0.13u
xr1_tp s1p vcm tie tieb vdd vss tgate w=0.5u l=0.13u
xr1_tn s1n vcm tie tieb vdd vss tgate w=0.5u l=0.13u
xr2_out o2p o2n rst rstb vdd vss tgate w=0.5u l=0.13u
xr2_sum s2p s2n rst rstb vdd vss tgate w=0.5u l=0.13u
xr2_tp s2p vcm tie tieb vdd vss tgate w=0.5u l=0.13u
xr2_tn s2n vcm tie tieb vdd vss tgate w=0.5u l=0.13u

* ROUTE LOADS
* 0.1 fF per um of estimated route, to vss
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_refp refp vss 30f
cw_refn refn vss 30f
cw_vcm vcm vss 40f
cw_b1p b1p vss 8f
cw_b1n b1n vss 8f
cw_t1p t1p vss 5f
cw_t1n t1n vss 5f
cw_s1p s1p vss 10f
cw_s1n s1n vss 10f
cw_o1p o1p vss 15f
cw_o1n o1n vss 15f
cw_b2p b2p vss 5f
cw_b2n b2n vss 5f
cw_c2p c2p vss 4f
cw_c2n c2n vss 4f
cw_t2p t2p vss 4f
cw_t2n t2n vss 4f
cw_s2p s2p vss 6f
cw_s2n s2n vss 6f
cw_o2p o2p vss 10f
cw_o2n o2n vss 10f
cw_p1 p1 vss 30f
cw_p1b p1b vss 30f
cw_p1e p1e vss 20f
cw_p1eb p1eb vss 20f
cw_p2 p2 vss 15f
cw_p2b p2b vss 15f
cw_p2e p2e vss 20f
cw_p2eb p2eb vss 20f
cw_p2d p2d vss 20f
cw_p2db p2db vss 20f
cw_p2n p2n vss 20f
cw_p2nb p2nb vss 20f
cw_q q vss 5f
cw_iota1 iota1 vss 10f
cw_iota2 iota2 vss 10f
cw_icm1 icm1 vss 10f
cw_icm2 icm2 vss 10f
cw_vgb vgb vss 20f
cw_rst rst vss 10f
cw_rstb rstb vss 10f
cw_tie tie vss 10f
cw_tieb tieb vss 10f
.ends mica_delta
