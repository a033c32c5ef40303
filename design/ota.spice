* bulk-driven two-stage integrator OTA
.subckt ota vdd vss inp inn outp outn vcm ibias ibias_cm vgb

* BIAS DIODES
* The bias cell sinks 0.5 uA from ibias and sources 0.5 uA into ibias_cm.
xmpb ibias ibias vdd vdd sg13_lv_pmos w=1u l=8u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnb ibias_cm ibias_cm vss vss sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* INPUT PAIR
xmt tail ibias vdd vdd sg13_lv_pmos w=18u l=8u ng=36 ad=6.12p as=6.12p pd=36.68u ps=36.68u
xm1 o1n vgb tail inp sg13_lv_pmos w=150u l=5u ng=30 ad=51p as=51p pd=300.68u ps=300.68u
xm2 o1p vgb tail inn sg13_lv_pmos w=150u l=5u ng=30 ad=51p as=51p pd=300.68u ps=300.68u

* FLOATING WELLS
* The MOS model has no well to substrate junction. Each side has two drawn wells of 30 um x 16 um,
* modelled with the area, sidewall and leakage figures of the kit's n-type well diode (ddnwpsub).
dwp1 vss inp dwell area=800p pj=120u
dwp2 vss inp dwell area=800p pj=120u
dwn1 vss inn dwell area=800p pj=120u
dwn2 vss inn dwell area=800p pj=120u
.model dwell d is=4.05e-6 jsw=1.73e-11 n=1.01 xti=2.11 cj=7.01e-5 mj=0.387 vj=0.336
+ cjsw=4.71e-10 mjsw=0.284 vjsw=0.637 bv=13.5 ibv=1e-9 tnom=27

* FIRST-STAGE LOADS
xm3 o1n ibias_cm vss vss sg13_lv_nmos w=8u l=12u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm4 o1p ibias_cm vss vss sg13_lv_nmos w=8u l=12u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm3c o1n cmfb vss vss sg13_lv_nmos w=1.2u l=5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm4c o1p cmfb vss vss sg13_lv_nmos w=1.2u l=5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* SECOND STAGE
xm5 s5p o1n vss vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm7 outp o1n s5p vss sg13_lv_nmos w=160u l=1u ng=32 ad=54.4p as=54.4p pd=320.7u ps=320.7u
xm6 s5n o1p vss vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm8 outn o1p s5n vss sg13_lv_nmos w=160u l=1u ng=32 ad=54.4p as=54.4p pd=320.7u ps=320.7u
xm9 s9p bo vdd vdd sg13_lv_pmos w=8u l=8u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm11 outp bo s9p vdd sg13_lv_pmos w=180u l=0.5u ng=36 ad=61.2p as=61.2p pd=360.7u ps=360.7u
xm10 s9n bo vdd vdd sg13_lv_pmos w=8u l=8u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm12 outn bo s9n vdd sg13_lv_pmos w=180u l=0.5u ng=36 ad=61.2p as=61.2p pd=360.7u ps=360.7u

* OUTPUT-STAGE GATE FILTER
xrbo ibias bo vdd rhigh w=0.5u l=34u b=9
xcbo bo vdd cap_cmim w=25.8u l=25.8u

* MILLER COMPENSATION
xrzp o1n zp vss rppd w=0.5u l=160u b=0
xccp zp outp cap_cmim w=25.8u l=25.8u
xrzn o1p zn vss rppd w=0.5u l=160u b=0
xccn zn outn cap_cmim w=25.8u l=25.8u

* COMMON-MODE SENSE
xrsp outp cms vss rhigh w=0.5u l=67u b=9
xrsn outn cms vss rhigh w=0.5u l=67u b=9
* Bypass capacitors cancel the pole of the sense resistors with the amplifier's gate
xcsp outp cms cap_cmim w=20u l=20u
xcsn outn cms cap_cmim w=20u l=20u

* COMMON-MODE AMPLIFIER
xmh ncm ibias vdd vdd sg13_lv_pmos w=16u l=8u ng=32 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xm15 ncs ibias_cm vss vss sg13_lv_nmos w=4u l=12u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm13 na cms ncs vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm14 nb vcm ncs vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm16 na na ncm vdd sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm17 nb nb ncm vdd sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm18 cmfb nb ncm vdd sg13_lv_pmos w=8u l=2u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm20 cmfb ibias_cm vss vss sg13_lv_nmos w=2u l=12u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm19 cmfb cmfb vss vss sg13_lv_nmos w=1.2u l=5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* ROUTE LOAD
c1n o1n vss 5f
c1p o1p vss 5f
cop outp vss 10f
con outn vss 10f
cwp inp vss 10f
cwn inn vss 10f
.ends ota
