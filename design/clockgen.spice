* GATES
* Every PMOS is 0.25 um long, which takes the power-down leakage at ff_hot
* from 29 nA to 11 nA. NMOS stay at minimum length, because a longer NMOS
* leaks more in this kit.
.subckt clockgen_inv a y vdd vss wn=0.15u wp=0.3u lp=0.25u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xp y a vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends

* input a sits next to the output
.subckt clockgen_nand2 a b y vdd vss wn=0.15u wp=0.15u lp=0.25u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={wn+0.4u}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.34u} pd={wn+0.4u} ps={2*wn+0.68u}
xpa y a vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpb y b vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends

.subckt clockgen_nand3 a b c y vdd vss wn=0.15u wp=0.15u lp=0.25u
xna y a mid1 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={wn+0.4u}
xnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.2u} pd={wn+0.4u} ps={wn+0.4u}
xnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.34u} pd={wn+0.4u} ps={2*wn+0.68u}
xpa y a vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpb y b vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpc y c vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends

* input a sits next to the output
.subckt clockgen_nor2 a b y vdd vss wn=0.3u wp=1.2u lp=0.25u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xpa y a mid vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.2u} pd={2*wp+0.68u} ps={wp+0.4u}
xpb mid b vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.2u} as={wp*0.34u} pd={wp+0.4u} ps={2*wp+0.68u}
.ends

.subckt clockgen vdd vss clk en d p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db p2n p2nb

* CLOCK GATE
* en takes the input next to the output, so the stack's inner node stays at
* vss while clk runs in power-down.
xgate en clk req2 vdd vss clockgen_nand2
xreq1 req2 req1 vdd vss clockgen_inv

* NON-OVERLAP LATCH
* Phase 1 waits for both bit-steered complements, so it also waits for p2b.
xlatch1 req1 p2db p2nb g1 vdd vss clockgen_nand3
xlatch2 req2 p1b g2 vdd vss clockgen_nand2

* PHASE 1
xe1 g1 p1e vdd vss clockgen_inv wn=0.3u wp=0.6u  ; drivers give 2.3 ns edges into 100 fF at ff_hot, 4.4 ns at ss_cold
xe1b p1e p1eb vdd vss clockgen_inv wn=0.3u wp=0.6u
xl1 p1e l1 vdd vss clockgen_inv  ; weakest pull-up sets the early lead
xo1 l1 p1 vdd vss clockgen_inv wn=0.3u wp=0.6u
xo1b p1 p1b vdd vss clockgen_inv wn=0.3u wp=0.6u

* PHASE 2
xe2 g2 p2e vdd vss clockgen_inv wn=0.3u wp=0.6u
xe2b p2e p2eb vdd vss clockgen_inv wn=0.3u wp=0.6u
xl2 p2e l2 vdd vss clockgen_inv
xo2 l2 p2 vdd vss clockgen_inv wn=0.3u wp=0.6u
xo2b p2 p2b vdd vss clockgen_inv wn=0.3u wp=0.6u

* BIT STEERING
xdbar d dbar vdd vss clockgen_inv
xsteerd p2b dbar p2d vdd vss clockgen_nor2
xsteern p2b d p2n vdd vss clockgen_nor2
xo2db p2d p2db vdd vss clockgen_inv wn=0.3u wp=0.6u
xo2nb p2n p2nb vdd vss clockgen_inv wn=0.3u wp=0.6u

* DELAY CAPACITORS
* The phase outputs alone switch too fast to give 2 ns of non-overlap and a
* 3 ns early lead at ff_hot, so the two slow nodes of each phase carry MIM
* loads. Minimum devices drive them, about 1 ns per 100 fF at ff_hot.
xcg1 g1 vss cap_cmim w=7.5u l=7.5u  ; 84 fF, non-overlap 2.5 ns at ff_hot
xcg2 g2 vss cap_cmim w=7.5u l=7.5u
xcl1 l1 vss cap_cmim w=12u l=12u  ; 216 fF, early lead 3.6 ns at ff_hot
xcl2 l2 vss cap_cmim w=12u l=12u

* WIRE LOAD
cw1 req1 vss 1f
cw2 req2 vss 2f
cw3 g1 vss 2f
cw4 g2 vss 2f
cw5 l1 vss 1f
cw6 l2 vss 1f
cw7 dbar vss 1f
.ends
