* replicas of the ota's saturated devices, for their saturation margins
.subckt ota_margins vdd vss inp inn outp outn ibias ibias_cm vgb tail o1n o1p cmfb s5p s5n s9p s9n bo

* BUFFERED NODES
* Each replica sits on ideal copies of the ota's node voltages, so it has exactly the bias of
* its original, schematic or extracted, and draws nothing from the circuit under test. Under
* mismatch a replica draws its own sample, so its margin is then that of a nominal device.
evdd rvdd vss vdd vss 1
einp rinp vss inp vss 1
einn rinn vss inn vss 1
eoutp routp vss outp vss 1
eoutn routn vss outn vss 1
eibias ribias vss ibias vss 1
eibias_cm ribias_cm vss ibias_cm vss 1
evgb rvgb vss vgb vss 1
etail rtail vss tail vss 1
eo1n ro1n vss o1n vss 1
eo1p ro1p vss o1p vss 1
ecmfb rcmfb vss cmfb vss 1
es5p rs5p vss s5p vss 1
es5n rs5n vss s5n vss 1
es9p rs9p vss s9p vss 1
es9n rs9n vss s9n vss 1
ebo rbo vss bo vss 1

* FIRST STAGE
* Sizes are those of design/ota.spice, device for device (tests/test_margins.py compares them).
xmt rtail ribias rvdd rvdd sg13_lv_pmos w=18u l=8u ng=36 ad=6.12p as=6.12p pd=36.68u ps=36.68u
xm1 ro1n rvgb rtail rinp sg13_lv_pmos w=150u l=5u ng=30 ad=51p as=51p pd=300.68u ps=300.68u
xm2 ro1p rvgb rtail rinn sg13_lv_pmos w=150u l=5u ng=30 ad=51p as=51p pd=300.68u ps=300.68u
xm3 ro1n ribias_cm vss vss sg13_lv_nmos w=8u l=12u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm4 ro1p ribias_cm vss vss sg13_lv_nmos w=8u l=12u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm3c ro1n rcmfb vss vss sg13_lv_nmos w=1.2u l=5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm4c ro1p rcmfb vss vss sg13_lv_nmos w=1.2u l=5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* SECOND STAGE
xm5 rs5p ro1n vss vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm7 routp ro1n rs5p vss sg13_lv_nmos w=160u l=1u ng=32 ad=54.4p as=54.4p pd=320.7u ps=320.7u
xm6 rs5n ro1p vss vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm8 routn ro1p rs5n vss sg13_lv_nmos w=160u l=1u ng=32 ad=54.4p as=54.4p pd=320.7u ps=320.7u
xm9 rs9p rbo rvdd rvdd sg13_lv_pmos w=8u l=8u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm11 routp rbo rs9p rvdd sg13_lv_pmos w=120u l=0.5u ng=24 ad=40.8p as=40.8p pd=240.68u ps=240.68u
xm10 rs9n rbo rvdd rvdd sg13_lv_pmos w=8u l=8u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm12 routn rbo rs9n rvdd sg13_lv_pmos w=120u l=0.5u ng=24 ad=40.8p as=40.8p pd=240.68u ps=240.68u

.ends ota_margins
