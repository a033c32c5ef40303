* constant-gm bias with start-up, power-down and the input-pair replica
.subckt bias vdd vss en vcm iota1 iota2 icm1 icm2 vgb

* ENABLE INVERTER
xmi1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BETA MULTIPLIER
* The NMOS mirrors are 8 um long, which halves the drain-voltage error of iota against 4 um.
xmn1 nb nb ns vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gm/ID 15.5 at 0.42 uA
xmn2 pbx nb nr vss sg13_lv_nmos w=8u l=8u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; K = 4, gm/ID 23
xr nr ns vss rppd w=0.5u l=82u b=3 ; 168 kOhm sets 0.42 uA at tt
xmp1 nb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gm/ID 12.4
xmp2 pb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xmp1

* LEAKAGE SWITCHES
* Both switches open in power-down. The long NMOS devices have a threshold near 0.12 V at ff, 85 C
* and leak several nA each with the gate at 0 V, so their sources and the pull-down path of pb are
* cut. The diode and every output share ns, so the mirror ratios see the same 2 mV drop.
xmsn ns en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsw pb en pbx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* START-UP
xms1 pbx st vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xms2 st nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xms3 sm1 enb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xms4 sm2 enb sm1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xms6 sm3 enb sm2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xms7 st enb sm3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xms5 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT MIRRORS
xmo1 iota1 nb ns vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1:1 with xmn1
xmo2 iota2 nb ns vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1:1 with xmn1
xmo3 icm1 pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1:1 with xmp2
xmo4 icm2 pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1:1 with xmp2

* INPUT-PAIR REPLICA
* The sink sits on the replica side of the switch, so the switch carries no current when enabled.
xmr rd vgb vcm vcm sg13_lv_pmos w=6u l=5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 2.4 times the pair's current density, 0.03 to 0.05 V reverse rest bias
xmrs rd en vgb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmo5 rd nb ns vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1:1 with xmn1

* VGB SLEW BOOST
* The tail current turns on within 0.5 us of enable, but the replica alone needs tens of us to pull
* the pair gates (about 20 pF) down from their power-down level, and until then the tail current
* forward-biases the pair's source-to-well junction. A half-width copy of the replica is compared
* with a quarter of its final current, so xmb pulls vgb down until it is within about 30 mV of its
* final value and then lets go.
xmq dq vgb vcm vcm sg13_lv_pmos w=3u l=5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; same density as xmr, 0.25 uA at rest
xmqd dq dq vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmqm boost dq vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1:1 with xmqd
xmqp boost pb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; about 0.11 uA, the threshold
xmb vgb boost vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; tens of uA, vgb settles in about 0.5 us

* POWER-DOWN
* vgb is parked at vcm, next to the wells. Parked at vdd, the pair's gate current (0.3 nA an OTA at
* tt) had no path but the floating tail, which held the source 0.38 V forward of the well at ss_cold.
xmd1 pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd2 nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd3p vgb en vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd4 iota1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd5 iota2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd6 icm1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd7 icm2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd8 boost enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends bias
