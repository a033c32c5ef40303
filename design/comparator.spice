* GATES
.subckt comparator_nand2 a b y vdd vss
xna y a mid vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.06p pd=1.28u ps=0.7u
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.06p as=0.102p pd=0.7u ps=1.28u
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends

.subckt comparator_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends

.subckt comparator vdd vss inp inn clk q qb

* INPUT PAIR AND TAIL
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinp dip inp tail vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 2 um2 for 6 mV offset sigma, kickback grows with area
xinn din inn tail vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* REGENERATIVE LATCH
* Length 0.25 um halves the latch's share of the offset at little cost in speed.
xlnp outp outn dip vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlnn outn outp din vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlpp outp outn vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlpn outn outp vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* RESET
* The reset devices follow the clock through two inverters, so at the phase end the tail is
* open before they pull the outputs up, and the set-reset latch never sees both outputs low.
xckd1 clk clkb vdd vss comparator_inv
xckd2 clkb clkd vdd vss comparator_inv
xrop outp clkd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xron outn clkd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrdp dip clkd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrdn din clkd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* SET-RESET LATCH
* Buffer both latch outputs before the NAND latch. A NAND input loads its
* node by a different gate capacitance in each stored state, which gave
* several mV of hysteresis when it hung on outp and outn directly.
xbufp1 outp setp vdd vss comparator_inv
xbufp2 setp setpb vdd vss comparator_inv
xbufn1 outn setn vdd vss comparator_inv
xbufn2 setn setnb vdd vss comparator_inv

* outp falls when inp is above inn, which sets q
xsetq setpb qb q vdd vss comparator_nand2
xsetqb setnb q qb vdd vss comparator_nand2

* REGENERATION LOAD
* About 100 fF on each latch output slows regeneration to a time constant of a few hundred ps,
* so the decision takes 3 to 5 ns and every integration step across it stays shorter than
* the time constant. With only the wire load an implicit step of 1 ns damped or reversed the
* regeneration and the latch landed in the wrong state.
xcop outp vss cap_cmim w=8u l=8u
xcon outn vss cap_cmim w=8u l=8u

* WIRE LOAD
cwo1 outp vss 1f
cwo2 outn vss 1f
cwd1 dip vss 0.5f
cwd2 din vss 0.5f
cwt tail vss 0.5f
.ends
