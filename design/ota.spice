* bulk-driven two-stage integrator OTA
.subckt ota vdd vss inp inn outp outn vcm ibias ibias_cm vgb

* BIAS DIODES
* The bias cell sinks about 0.5 uA from ibias and sources about 0.45 uA into ibias_cm. Every PMOS
* mirror on ibias uses 0.5 um fingers and every NMOS mirror on ibias_cm the same length as its
* diode, because the narrow-width and length shifts of the threshold would otherwise set the ratios.
xmpb ibias ibias vdd vdd sg13_lv_pmos w=1u l=8u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; gm/ID 7 (3.7 uA a square), strong inversion so xm9 keeps its saturation at a low VSD
xmnb ibias_cm ibias_cm vss vss sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; gm/ID 10 at L 12, the loads' length

* INPUT PAIR
xmt tail ibias vdd vdd sg13_lv_pmos w=18u l=8u ng=36 ad=6.12p as=6.12p pd=36.68u ps=36.68u ; 18 units, 8.3 uA, sets gmb of the pair for GBW 1.1 MHz at ss_cold
xm1 o1n vgb tail inp sg13_lv_pmos w=150u l=5u ng=30 ad=51p as=51p pd=300.68u ps=300.68u ; 750 um2 for flicker, gm/ID 22 and gmb/ID 4 at 0.03 uA/um
xm2 o1p vgb tail inn sg13_lv_pmos w=150u l=5u ng=30 ad=51p as=51p pd=300.68u ps=300.68u ; as xm1

* FLOATING WELLS
* Each half of xm1 and xm2 sits in its own drawn well of 40 um x 20 um. The wells' junctions to the
* substrate are in ota_wells.spice, instanced beside every ota, because the extractor has no n-well
* diode and a model of our own here could not be matched against the layout.

* FIRST-STAGE LOADS
xm3 o1n ibias_cm vss vss sg13_lv_nmos w=8u l=12u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 8 units, 3.4 uA, gm/ID 10 and 96 um2 so its flicker stays near half of the pair's
xm4 o1p ibias_cm vss vss sg13_lv_nmos w=8u l=12u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; as xm3
xm3c o1n cmfb vss vss sg13_lv_nmos w=1.2u l=5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; common-mode share, 0.8 uA, gm/ID 12, small to keep the cmfb pole near 10 MHz
xm4c o1p cmfb vss vss sg13_lv_nmos w=1.2u l=5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as xm3c

* SECOND STAGE
* In each self-cascode the lower device is near strong inversion and the upper one wide and in weak
* inversion, so the lower one keeps a positive saturation margin at every corner.
xm5 s5p o1n vss vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; gm/ID 13, sets o1 near 0.37 V between the load and pair limits
xm7 outp o1n s5p vss sg13_lv_nmos w=160u l=1u ng=32 ad=54.4p as=54.4p pd=320.7u ps=320.7u ; gm/ID 31, 100 times the lower W/L
xm6 s5n o1p vss vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as xm5
xm8 outn o1p s5n vss sg13_lv_nmos w=160u l=1u ng=32 ad=54.4p as=54.4p pd=320.7u ps=320.7u ; as xm7
xm9 s9p bo vdd vdd sg13_lv_pmos w=8u l=8u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 8 units, 3.6 uA a side for the second pole
xm11 outp bo s9p vdd sg13_lv_pmos w=120u l=0.5u ng=24 ad=40.8p as=40.8p pd=240.68u ps=240.68u ; gm/ID 30, balances its margin with xm9's at 1.08 V, 85 C
xm10 s9n bo vdd vdd sg13_lv_pmos w=8u l=8u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; as xm9
xm12 outn bo s9n vdd sg13_lv_pmos w=120u l=0.5u ng=24 ad=40.8p as=40.8p pd=240.68u ps=240.68u ; as xm11

* OUTPUT-STAGE GATE FILTER
* The output PMOS gates take ibias through 1 MOhm with 1 pF to vdd. Tied straight to ibias, their
* gate-drain capacitance moved the tail current with the output common mode and cost the
* common-mode loop 30 degrees of phase margin.
xrbo ibias bo vdd rhigh w=0.5u l=34u b=9
xcbo bo vdd cap_cmim w=25.8u l=25.8u

* MILLER COMPENSATION
xrzp o1n zp vss rppd w=0.5u l=160u b=0 ; 83 kOhm, four times 1/gm of the second stage, puts the zero in the left half plane
xccp zp outp cap_cmim w=25.8u l=25.8u ; 1 pF for the thermal noise budget
xrzn o1p zn vss rppd w=0.5u l=160u b=0 ; as xrzp
xccn zn outn cap_cmim w=25.8u l=25.8u ; as xccp

* COMMON-MODE SENSE
xrsp outp cms vss rhigh w=0.5u l=67u b=9
xrsn outn cms vss rhigh w=0.5u l=67u b=9
xcsp outp cms cap_cmim w=20u l=20u ; 0.6 pF, far above the amplifier's gate, adds lead at the common-mode crossover
xcsn outn cms cap_cmim w=20u l=20u ; as xcsp

* COMMON-MODE AMPLIFIER
* The header follows ibias, so in power-down it opens the amplifier branch, whose NMOS tail leaks
* several nA at ff, 85 C with its gate at 0 V.
xmh ncm ibias vdd vdd sg13_lv_pmos w=16u l=8u ng=32 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; 32 units against 3.3 uA, triode with 60 mV across
xm15 ncs ibias_cm vss vss sg13_lv_nmos w=4u l=12u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 4 units, 1.7 uA
xm13 na cms ncs vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gm/ID 19, keeps ncs high enough for xm15
xm14 nb vcm ncs vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xm13
xm16 na na ncm vdd sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gm/ID 16, low VSG for headroom at 1.08 V
xm17 nb nb ncm vdd sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as xm16
* xm18 mirrors twice the xm14 current and xm20 takes half the tail back, so cmfb sees twice the
* differential current and the output common-mode error is halved.
xm18 cmfb nb ncm vdd sg13_lv_pmos w=8u l=2u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm20 cmfb ibias_cm vss vss sg13_lv_nmos w=2u l=12u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm19 cmfb cmfb vss vss sg13_lv_nmos w=1.2u l=5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; matches xm3c

.ends ota
