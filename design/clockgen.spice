* GATES
* Every PMOS is 0.25 um long or longer, which takes the power-down leakage at ff_hot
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

* y = not (a and b or c)
.subckt clockgen_aoi21 a b c y vdd vss wn=0.3u wp=0.6u lp=0.25u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={wn+0.4u}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.34u} pd={wn+0.4u} ps={2*wn+0.68u}
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xpa y a top vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.2u} pd={2*wp+0.68u} ps={wp+0.4u}
xpb y b top vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.2u} pd={2*wp+0.68u} ps={wp+0.4u}
xpc top c vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.2u} as={wp*0.34u} pd={wp+0.4u} ps={2*wp+0.68u}
.ends

.subckt clockgen vdd vss clk en d p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db p2n p2nb

* CLOCK GATE AND NON-OVERLAP
* A phase starts only once the other phase's late outputs have fallen and its
* release node has ramped up. en takes the input next to the output, so the
* stack's inner nodes stay at vss while clk runs in power-down.
xgate en clk clk2 vdd vss clockgen_nand2
xstart1 en clk free1 start1 vdd vss clockgen_nand3
xstart2 clk2 free2 start2 vdd vss clockgen_nand2

* PHASE 1
xe1 start1 p1e vdd vss clockgen_inv wn=0.3u wp=0.6u  ; 3 ns edges into 100 fF at ff_hot, 5 ns at ss_cold
xe1b p1e p1eb vdd vss clockgen_inv wn=0.3u wp=0.6u
xramp1 p1e ramp1 vdd vss clockgen_inv wn=0.3u wp=0.15u lp=1u  ; weak pull-up sets the early lead
xo1 start1 ramp1 p1 vdd vss clockgen_nand2 wn=0.6u wp=0.6u  ; stacked NMOS doubled to match the inverters
xo1b p1 p1b vdd vss clockgen_inv wn=0.3u wp=0.6u

* PHASE 2
xe2 start2 p2e vdd vss clockgen_inv wn=0.3u wp=0.6u
xe2b p2e p2eb vdd vss clockgen_inv wn=0.3u wp=0.6u
xramp2 p2e ramp2 vdd vss clockgen_inv wn=0.3u wp=0.15u lp=1u
xo2 start2 ramp2 p2 vdd vss clockgen_nand2 wn=0.6u wp=0.6u
xo2b p2 p2b vdd vss clockgen_inv wn=0.3u wp=0.6u

* BIT STEERING
* The steered phases take the same inputs as p2, so they switch with it and not
* one output stage later.
xdbar d dbar vdd vss clockgen_inv
xo2d start2 ramp2 dbar p2d vdd vss clockgen_aoi21
xo2n start2 ramp2 d p2n vdd vss clockgen_aoi21
xo2db p2d p2db vdd vss clockgen_inv wn=0.3u wp=0.6u
xo2nb p2n p2nb vdd vss clockgen_inv wn=0.3u wp=0.6u

* PHASE RELEASE
xfree1 p2d p2n free1 vdd vss clockgen_nor2 wn=0.15u wp=0.15u lp=0.25u  ; weak stack sets the non-overlap after phase 2
xfree2 p1 free2 vdd vss clockgen_inv wp=0.15u lp=0.25u  ; weak pull-up sets the non-overlap after phase 1

* DELAY CAPACITORS
* Each delay is one MIM-loaded node that ramps while nothing else switches.
xcr1 ramp1 vss cap_cmim w=4.5u l=4.5u  ; 30 fF, early lead 3.7 ns at ff_hot
xcr2 ramp2 vss cap_cmim w=4.5u l=4.5u
xcf1 free1 vss cap_cmim w=6u l=6u  ; 54 fF, non-overlap 2.7 ns at ff_hot
xcf2 free2 vss cap_cmim w=8.5u l=8.5u  ; 108 fF, non-overlap 2.9 ns at ff_hot

* WIRE LOAD
cw1 clk2 vss 1f
cw2 start1 vss 2f
cw3 start2 vss 2f
cw4 dbar vss 1f
.ends
