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

.subckt clockgen_nor3 a b c y vdd vss wn=0.15u wp=0.15u lp=0.25u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xpa y a mid1 vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.2u} pd={2*wp+0.68u} ps={wp+0.4u}
xpb mid1 b mid2 vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.2u} as={wp*0.2u} pd={wp+0.4u} ps={wp+0.4u}
xpc mid2 c vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.2u} as={wp*0.34u} pd={wp+0.4u} ps={2*wp+0.68u}
.ends

* y = not (a and b or c)
.subckt clockgen_aoi21 a b c y vdd vss wn=0.3u wp=0.6u lp=0.25u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={wn+0.4u}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.34u} pd={wn+0.4u} ps={2*wn+0.68u}
xnc y c vss vss sg13_lv_nmos w={wn/2} l=0.13u ad={wn*0.17u} as={wn*0.17u} pd={wn+0.68u} ps={wn+0.68u}
xpa y a top vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.2u} pd={2*wp+0.68u} ps={wp+0.4u}
xpb y b top vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.2u} pd={2*wp+0.68u} ps={wp+0.4u}
xpc top c vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.2u} as={wp*0.34u} pd={wp+0.4u} ps={2*wp+0.68u}
.ends

* y = not ((a or b) and c)
.subckt clockgen_oai21 a b c y vdd vss wn=0.3u wp=0.6u lp=0.25u
xna y a bottom vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={wn+0.4u}
xnb y b bottom vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={wn+0.4u}
xnc bottom c vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.34u} pd={wn+0.4u} ps={2*wn+0.68u}
xpa y a mid vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.2u} pd={2*wp+0.68u} ps={wp+0.4u}
xpb mid b vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.2u} as={wp*0.34u} pd={wp+0.4u} ps={2*wp+0.68u}
xpc y c vdd vdd sg13_lv_pmos w={wp/2} l={lp} ad={wp*0.17u} as={wp*0.17u} pd={wp+0.68u} ps={wp+0.68u}
.ends

.subckt clockgen vdd vss clk en d p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db p2n p2nb

* CLOCK GATE AND NON-OVERLAP
* en takes the input next to the output, so the stack's inner nodes stay at
* vss while clk runs in power-down.
xgate en clk clk2 vdd vss clockgen_nand2
xstart1 en clk free1 start1 vdd vss clockgen_nand3
xstart2 clk2 free2 start2 vdd vss clockgen_nand2

* PHASE 1
xrun1 start1 run1 vdd vss clockgen_inv
xe1 start1 p1e vdd vss clockgen_inv wn=0.3u wp=0.6u
xe1b run1 p1eb vdd vss clockgen_inv wn=0.3u wp=0.6u
xramp1 run1 ramp1 vdd vss clockgen_inv wn=0.3u wp=0.15u lp=1u
xstop1 ramp1 stop1 vdd vss clockgen_inv
xkeep1 stop1 keep1 vdd vss clockgen_inv
xo1 start1 keep1 p1 vdd vss clockgen_nand2 wn=0.6u wp=0.6u
xo1b run1 stop1 p1b vdd vss clockgen_nor2

* PHASE 2
xrun2 start2 run2 vdd vss clockgen_inv
xe2 start2 p2e vdd vss clockgen_inv wn=0.3u wp=0.6u
xe2b run2 p2eb vdd vss clockgen_inv wn=0.3u wp=0.6u
xramp2 run2 ramp2 vdd vss clockgen_inv wn=0.3u wp=0.15u lp=1u
xstop2 ramp2 stop2 vdd vss clockgen_inv
xkeep2 stop2 keep2 vdd vss clockgen_inv
xo2 start2 keep2 p2 vdd vss clockgen_nand2 wn=0.6u wp=0.6u
xo2b run2 stop2 p2b vdd vss clockgen_nor2

* BIT STEERING
xdbar d dbar vdd vss clockgen_inv
xo2d start2 keep2 dbar p2d vdd vss clockgen_aoi21
xo2n start2 keep2 d p2n vdd vss clockgen_aoi21
xo2db run2 stop2 d p2db vdd vss clockgen_oai21
xo2nb run2 stop2 dbar p2nb vdd vss clockgen_oai21

* PHASE RELEASE
xfree1 p2 p2d p2n free1 vdd vss clockgen_nor3 lp=0.25u
xfree2 p1 free2 vdd vss clockgen_inv wp=0.15u lp=0.25u

* DELAY CAPACITORS
xcr1 ramp1 vss cap_cmim w=5.3u l=5.3u
xcr2 ramp2 vss cap_cmim w=5.3u l=5.3u
xcf1 free1 vss cap_cmim w=5u l=5u
xcf2 free2 vss cap_cmim w=5u l=5u

* WIRE LOAD
cw1 clk2 vss 1f
cw2 start1 vss 2f
cw3 start2 vss 2f
cw4 run1 vss 2f
cw5 run2 vss 2f
cw6 stop1 vss 1f
cw7 stop2 vss 1f
cw9 keep1 vss 1f
cw10 keep2 vss 1f
cw8 dbar vss 1f
.ends
