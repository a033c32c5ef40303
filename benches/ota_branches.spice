* replicas of the ota's bias branches, for their currents
.subckt ota_branches vdd vss ibias ibias_cm tail o1n o1p cmfb s9p s9n bo ncm ncs

* BUFFERED NODES
* As in ota_margins.spice, each replica sits on ideal copies of the ota's node voltages, so it
* carries the current of its original, schematic or extracted, whose devices are renumbered.
evdd rvdd vss vdd vss 1
eibias ribias vss ibias vss 1
eibias_cm ribias_cm vss ibias_cm vss 1
etail rtail vss tail vss 1
eo1n ro1n vss o1n vss 1
eo1p ro1p vss o1p vss 1
ecmfb rcmfb vss cmfb vss 1
es9p rs9p vss s9p vss 1
es9n rs9n vss s9n vss 1
ebo rbo vss bo vss 1
encm rncm vss ncm vss 1
encs rncs vss ncs vss 1

* TAIL, COMMON-MODE SHARE OF THE LOADS, SECOND-STAGE SOURCES, AMPLIFIER HEADER AND TAIL
* Sizes are those of design/ota.spice, device for device (tests/test_margins.py compares them).
xmt rtail ribias rvdd rvdd sg13_lv_pmos w=18u l=8u ng=36 ad=6.12p as=6.12p pd=36.68u ps=36.68u
xm3c ro1n rcmfb vss vss sg13_lv_nmos w=1.2u l=5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm4c ro1p rcmfb vss vss sg13_lv_nmos w=1.2u l=5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm9 rs9p rbo rvdd rvdd sg13_lv_pmos w=8u l=8u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm10 rs9n rbo rvdd rvdd sg13_lv_pmos w=8u l=8u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmh rncm ribias rvdd rvdd sg13_lv_pmos w=16u l=8u ng=32 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xm15 rncs ribias_cm vss vss sg13_lv_nmos w=4u l=12u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends ota_branches
