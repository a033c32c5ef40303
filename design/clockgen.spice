* GATES
* Every PMOS is 0.25 um long or longer, which cut the power-down leakage at ff_hot
* from 29 nA to 11 nA in the first generator. NMOS stay at minimum length, because
* a longer NMOS leaks more in this kit.
.subckt clockgen_inv a y vdd vss wn=0.15u wp=0.3u lp=0.25u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xp y a vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends

* input a sits next to the output
.subckt clockgen_nand2 a b y vdd vss wn=0.15u wp=0.15u wpa=0.15u lp=0.25u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={wn+0.4u}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.34u} pd={wn+0.4u} ps={2*wn+0.68u}
xpa y a vdd vdd sg13_lv_pmos w={wpa} l={lp} ad={wpa*0.34u} as={wpa*0.34u} pd={2*wpa+0.68u} ps={2*wpa+0.68u}
xpb y b vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends

* input a sits next to the output
.subckt clockgen_nand3 a b c y vdd vss wn=0.15u wp=0.15u wpa=0.15u lp=0.25u
xna y a mid1 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={wn+0.4u}
xnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.2u} pd={wn+0.4u} ps={wn+0.4u}
xnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.34u} pd={wn+0.4u} ps={2*wn+0.68u}
xpa y a vdd vdd sg13_lv_pmos w={wpa} l={lp} ad={wpa*0.34u} as={wpa*0.34u} pd={2*wpa+0.68u} ps={2*wpa+0.68u}
xpb y b vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpc y c vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends

* y = not (a and b or c), input a sits next to the output
.subckt clockgen_aoi21 a b c y vdd vss wn=0.3u wn2=0.3u wp=0.6u wpa=0.6u lp=0.25u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.2u} pd={2*wn+0.68u} ps={wn+0.4u}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.2u} as={wn*0.34u} pd={wn+0.4u} ps={2*wn+0.68u}
xnc y c vss vss sg13_lv_nmos w={wn2} l=0.13u ad={wn2*0.34u} as={wn2*0.34u} pd={2*wn2+0.68u} ps={2*wn2+0.68u}
xpa y a top vdd sg13_lv_pmos w={wpa} l={lp} ad={wpa*0.34u} as={wpa*0.2u} pd={2*wpa+0.68u} ps={wpa+0.4u}
xpb y b top vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.34u} as={wp*0.2u} pd={2*wp+0.68u} ps={wp+0.4u}
xpc top c vdd vdd sg13_lv_pmos w={wp} l={lp} ad={wp*0.2u} as={wp*0.34u} pd={wp+0.4u} ps={2*wp+0.68u}
.ends

.subckt clockgen vdd vss clk en d p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db p2n p2nb

* CLOCK GATE AND NON-OVERLAP
* The gates that start a phase drive p1eb and p2eb themselves. A phase starts once
* the other phase's last output has switched and its release node has risen. In
* power-down free1 and en hold the stack above clk, so its inner nodes stay at vss
* while clk runs.
xgate en clk clk2 vdd vss clockgen_nand2 wn=0.3u wp=0.3u  ; two gate loads
xstart1 free1 en clk p1eb vdd vss clockgen_nand3 wn=0.9u wp=1.2u wpa=0.3u  ; stack three times the inverters' NMOS, and PMOS that are on in power-down widened
xstart2 free2 clk2 p2eb vdd vss clockgen_nand2 wn=0.6u wp=0.9u wpa=0.3u  ; stacked NMOS doubled, and PMOS widened because p2eb's rise starts the settling

* PHASE 1
* In power-down an off NMOS leaks about 1.9 nA/um at ff_hot and an off PMOS about
* 0.7 nA/um, so a device is widened only where power-down leaves it on. The PMOS
* on a delay node only holds its output and stays narrow.
xe1 p1eb p1e vdd vss clockgen_inv wn=0.3u wp=0.7u  ; 3 ns edges into 100 fF at ff_hot, 4.7 ns at ss_cold
xo1 ramp1 p1eb p1 vdd vss clockgen_nand2 wn=0.6u wp=0.7u wpa=0.3u  ; stacked NMOS doubled
xo1b p1 p1b vdd vss clockgen_inv wn=0.3u wp=0.7u  ; as xe1

* PHASE 2
xe2 p2eb p2e vdd vss clockgen_inv wn=0.3u wp=0.7u  ; as xe1
xo2 ramp2 p2eb p2 vdd vss clockgen_nand2 wn=0.6u wp=0.7u wpa=0.3u  ; stacked NMOS doubled
xo2b p2 p2b vdd vss clockgen_inv wn=0.3u wp=0.7u  ; as xe1

* BIT STEERING
* The steered phases take the same inputs as p2, so they fall with it and the
* release from p2b covers them.
xdbar d dbar vdd vss clockgen_inv  ; two gate loads
xo2d ramp2 p2eb dbar p2d vdd vss clockgen_aoi21 wn=0.6u wn2=0.3u wp=1.2u wpa=0.5u  ; series devices doubled
xo2n ramp2 p2eb d p2n vdd vss clockgen_aoi21 wn=0.6u wn2=0.3u wp=1.2u wpa=0.5u  ; as xo2d
xo2db p2d p2db vdd vss clockgen_inv wn=0.3u wp=0.7u  ; as xe1
xo2nb p2n p2nb vdd vss clockgen_inv wn=0.3u wp=0.7u  ; as xe1

* DELAY NODES
* Each delay node follows an output through one weak PMOS with its gate at vss,
* which charges the MIM capacitor at a nearly constant current when the output
* rises. When the output falls the node only discharges to about a threshold.
* This is harmless, because the other input of the NAND it drives is then low.
* The ramp nodes start from p1eb and p2eb, while p1e and p2e still switch, and the
* release nodes start from p1b and p2b, the last outputs of a phase.
xdr1 p1eb vss ramp1 vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; long, for a slow ramp on a small capacitor
xdr2 p2eb vss ramp2 vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; as xdr1
xdf1 p2b vss free1 vdd sg13_lv_pmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, the release ramps are shorter
xdf2 p1b vss free2 vdd sg13_lv_pmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; as xdf1
xcr1 ramp1 vss cap_cmim w=5.45u l=5.45u  ; 45 fF, early lead 3.75 ns at ff_hot
xcr2 ramp2 vss cap_cmim w=5.5u l=5.5u  ; 46 fF, early lead 4.1 ns at ff_hot
xcf1 free1 vss cap_cmim w=6.85u l=6.85u  ; 71 fF, non-overlap 2.85 ns at ff_hot
xcf2 free2 vss cap_cmim w=6.75u l=6.75u  ; 69 fF, non-overlap 3.08 ns at ff_hot

* WIRE LOAD
cw1 clk2 vss 1f
cw2 dbar vss 1f
.ends
