* GATES
* Every NMOS stays at minimum length and every PMOS at 0.25 um or longer,
* because those are the lengths of least off current at ff, 85 C.
.subckt clockgen_inv a y vdd vss wn=0.15u wp=0.3u lp=0.25u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xp y a vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends

* input a sits next to the output
.subckt clockgen_nand2 a b y vdd vss wn=0.3u wp=0.3u lp=0.25u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={wn+0.4u}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.34u} pd={wn+0.4u} ps={2*wn+0.68u}
xpa y a vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpb y b vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends

.subckt clockgen_nand3 a b c y vdd vss wn=0.45u wp=0.3u lp=0.25u
xna y a mid1 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={wn+0.4u}
xnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.2u} pd={wn+0.4u} ps={wn+0.4u}
xnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.34u} pd={wn+0.4u} ps={2*wn+0.68u}
xpa y a vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpb y b vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpc y c vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends

* Delay stage with a starved pull-up into a MIM load, so only its rising
* output edge is slow. A long NMOS would leak ten times more here than a
* minimum one, from gate tunnelling and reverse short-channel effect.
* Four stages give 22 ns of non-overlap at ff_hot and 50 ns at ss_cold.
.subckt clockgen_delay a y vdd vss lp=4u cw=4u
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp y a vdd vdd sg13_lv_pmos w=0.15u l={lp} ad=0.051p as=0.051p pd=0.98u ps=0.98u
xc y vss cap_cmim w={cw} l={cw}
.ends

* Driver pair for one phase output and its complement. The complement takes
* one stage more, so it is the later edge both ways.
.subckt clockgen_driver ab x xb vdd vss
xfast ab x vdd vss clockgen_inv wn=0.3u wp=0.6u  ; about 0.4x inv_1 (0.87 ns into 100 fF at ss_cold), 8 ns edges
xpre ab xm vdd vss clockgen_inv
xslow xm xb vdd vss clockgen_inv wn=0.3u wp=0.6u
.ends

.subckt clockgen vdd vss clk en d p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db p2n p2nb

* CLOCK GATE
* en takes the input next to the output, so the stack's inner node stays at
* vss while clk runs in power-down.
xgate en clk req2 vdd vss clockgen_nand2
xreq1 req2 req1 vdd vss clockgen_inv

* NON-OVERLAP LATCH
xlatch1 req1 free2 g1 vdd vss clockgen_nand2
xlatch2 req2 p1b g2 vdd vss clockgen_nand2

* Phase 1 starts only once every phase 2 output, the bit-steered ones
* included, has returned to its off level.
xdone2 p2b p2db p2nb done2b vdd vss clockgen_nand3
xfree2 done2b free2 vdd vss clockgen_inv

* PHASE 1 CHAIN
xd1a g1 n1a vdd vss clockgen_delay
xd1b n1a n1b vdd vss clockgen_delay
xd1c n1b n1c vdd vss clockgen_delay
xd1d n1c e1b vdd vss clockgen_delay
xl1a e1b n1e vdd vss clockgen_delay
xl1b n1e l1b vdd vss clockgen_delay

* PHASE 2 CHAIN
xd2a g2 n2a vdd vss clockgen_delay
xd2b n2a n2b vdd vss clockgen_delay
xd2c n2b n2c vdd vss clockgen_delay
xd2d n2c e2b vdd vss clockgen_delay
xl2a e2b n2e vdd vss clockgen_delay
xl2b n2e l2b vdd vss clockgen_delay

* PHASE DRIVERS
xdrv1e e1b p1e p1eb vdd vss clockgen_driver
xdrv1 l1b p1 p1b vdd vss clockgen_driver
xdrv2e e2b p2e p2eb vdd vss clockgen_driver
xdrv2 l2b p2 p2b vdd vss clockgen_driver

* BIT STEERING
xon2 l2b on2 vdd vss clockgen_inv
xdbar d dbar vdd vss clockgen_inv
xsteerd on2 d sd vdd vss clockgen_nand2
xsteern on2 dbar sn vdd vss clockgen_nand2
xdrvd sd p2d p2db vdd vss clockgen_driver
xdrvn sn p2n p2nb vdd vss clockgen_driver

* WIRE LOAD
cw1 req1 vss 2f
cw2 req2 vss 2f
cw3 g1 vss 2f
cw4 g2 vss 2f
cw5 free2 vss 3f
cw6 e1b vss 2f
cw7 e2b vss 2f
cw8 l1b vss 2f
cw9 l2b vss 3f
cw10 on2 vss 2f
cw11 dbar vss 1f
cw12 sd vss 1f
cw13 sn vss 1f
.ends
