* constant-gm bias with start-up, power-down and the input-pair replica
.subckt bias vdd vss en vcm iota1 iota2 icm1 icm2 vgb

* ENABLE INVERTER
xmi1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BETA MULTIPLIER
xmn1 nb nb ns vss sg13_lv_nmos w=4u l=16u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn2 pbx nb nr vss sg13_lv_nmos w=16u l=16u ng=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xr nr ns vss rppd w=0.5u l=82u b=3
xmp1 nb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp2 pb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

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
xmo1 iota1 nb ns vss sg13_lv_nmos w=4u l=16u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmo2 iota2 nb ns vss sg13_lv_nmos w=4u l=16u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmo3 icm1 pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmo4 icm2 pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* INPUT-PAIR REPLICA
* The replica drain is cut from vgb in power-down, because vgb at vdd would forward-bias that drain
* into the replica well at vcm.
xmr rd vgb vcm vcm sg13_lv_pmos w=6u l=5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmrs rd en vgb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmo5 rd nb ns vss sg13_lv_nmos w=4u l=16u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* POWER-DOWN
xmd1 pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd2 nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd3 vgb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd4 iota1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd5 iota2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd6 icm1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd7 icm2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends bias
