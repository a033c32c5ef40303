ota2 loop gain in the integrating phase
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/bias.spice
.include ../design/tgate.spice
.include ../design/ota_wells.spice
.include ota_margins.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcms vcm_src 0 0.6
rcm vcm_src vcm 100
vrefp refp_src 0 0.85
rrefp refp_src refp 100
vrefn refn_src 0 0.35
rrefn refn_src refn 100
ven en_src 0 {vdd}
xbuf en en_src vdd 0 sg13g2_buf_1

* BIAS WITH BOTH OTAS
xbias vdd 0 en vcm iota1 iota2 icm1 icm2 vgb bias
xota vdd 0 wp wn outp_o outn_o vcmo iota2 icm2 vgb ota
xwells wp wn 0 ota_wells

* SATURATION MARGINS
* Replicas on the ota's node voltages give vds and vdss by device name, which the extracted
* ota, whose devices are renumbered fingers, cannot.
xmargins vdd 0 wp wn outp_o outn_o iota2 icm2 vgb xota.tail xota.o1n xota.o1p xota.cmfb
+ xota.s5p xota.s5n xota.s9p xota.s9n xota.bo ota_margins

* The common-mode loop closes inside the OTA, so it is driven at the amplifier's reference input
vcmac vcmo vcm dc 0 ac 0
xota1 vdd 0 outn1 outp1 outp1 outn1 vcm iota1 icm1 vgb ota
xwells1 outn1 outp1 0 ota_wells

* Gmin and source stepping failed at ss_cold with the drawn ota and left the outputs near a
* rail, so the operating point search starts them at the common-mode reference.
.nodeset v(outp_o)=0.6 v(outn_o)=0.6 v(outp1)=0.6 v(outn1)=0.6

* INPUT CAPACITORS: CS2 FROM VCM, CR2 FROM A REFERENCE
xswsp vcm bsp vdd 0 vdd 0 tgate w=1u l=0.13u
xswsn vcm bsn vdd 0 vdd 0 tgate w=1u l=0.13u
xswrp refp brp vdd 0 vdd 0 tgate w=1u l=0.13u
xswrn refn brn vdd 0 vdd 0 tgate w=1u l=0.13u
xcs2p1 bsp tp cap_cmim w=9.07u l=9.07u
xcs2n1 bsn tn cap_cmim w=9.07u l=9.07u
xcs2p2 bsp tp cap_cmim w=9.07u l=9.07u
xcs2n2 bsn tn cap_cmim w=9.07u l=9.07u
xcr2p brp tp cap_cmim w=9.07u l=9.07u
xcr2n brn tn cap_cmim w=9.07u l=9.07u
xswtp tp sp vdd 0 vdd 0 tgate w=1u l=0.13u
xswtn tn sn vdd 0 vdd 0 tgate w=1u l=0.13u

* WELL CONNECTIONS
vnz sp wp dc 0
vnzn sn wn dc 0

* INTEGRATING CAPACITORS, 4 UNITS A SIDE
xci2p sp outn cap_cmim w=18.20u l=18.20u
xci2n sn outp cap_cmim w=18.20u l=18.20u

* DC PATH OF THE SUMMING NODES
* The summing nodes float in the circuit. Bench-only inductors close the differential DC loop
* and hold the well common mode at vcm, as reset and the sampling capacitors do in the modulator.
* Tying the wells to the output common mode instead would add a DC path around the common-mode
* loop that the modulator does not have. At 1e15 H the inductors resonate with the capacitors
* near 2 mHz, so from 1 Hz up they change the loop gain by less than 1e-5.
efbp fbp vcm outn outp 0.5
efbn fbn vcm outp outn 0.5
lfp sp fbp 1e15
lfn sn fbn 1e15

* LOAD: COMPARATOR INPUT PAIR AND ROUTE
ccp outp 0 15f
ccn outn 0 15f
crp outp 0 20f
crn outn 0 20f

* LOOP BREAK AT THE OUTPUTS
vip outp outp_o dc 0 ac 1
vin outn_o outn dc 0 ac 1
iip 0 outp dc 0 ac 0
iin outn 0 dc 0 ac 0

.control
set num_threads=1
op

* OPERATING POINT
let stage1 = v(xota.o1n)
echo "stage1_v = $&stage1"
let rest = v(wp) - v(xota.tail)
echo "rest_reverse_v = $&rest"
let icore = -i(vdd)*1e6
echo "idd_ua = $&icore"
let cmerr = 1000*((v(outp_o) + v(outn_o))/2 - v(vcm))
echo "out_cm_error_mv = $&cmerr"
let margin = 1
let margin = min(margin, @n.xmargins.xmt.nsg13_lv_pmos[vds] - @n.xmargins.xmt.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xmargins.xm1.nsg13_lv_pmos[vds] - @n.xmargins.xm1.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xmargins.xm2.nsg13_lv_pmos[vds] - @n.xmargins.xm2.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xmargins.xm3.nsg13_lv_nmos[vds] - @n.xmargins.xm3.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xmargins.xm4.nsg13_lv_nmos[vds] - @n.xmargins.xm4.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xmargins.xm3c.nsg13_lv_nmos[vds] - @n.xmargins.xm3c.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xmargins.xm4c.nsg13_lv_nmos[vds] - @n.xmargins.xm4c.nsg13_lv_nmos[vdss])
let margin = 1000*margin
echo "stage1_margin_mv = $&margin"
let margin = 1
let margin = min(margin, @n.xmargins.xm9.nsg13_lv_pmos[vds] - @n.xmargins.xm9.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xmargins.xm10.nsg13_lv_pmos[vds] - @n.xmargins.xm10.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xmargins.xm11.nsg13_lv_pmos[vds] - @n.xmargins.xm11.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xmargins.xm12.nsg13_lv_pmos[vds] - @n.xmargins.xm12.nsg13_lv_pmos[vdss])
let margin = min(margin, @n.xmargins.xm5.nsg13_lv_nmos[vds] - @n.xmargins.xm5.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xmargins.xm6.nsg13_lv_nmos[vds] - @n.xmargins.xm6.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xmargins.xm7.nsg13_lv_nmos[vds] - @n.xmargins.xm7.nsg13_lv_nmos[vdss])
let margin = min(margin, @n.xmargins.xm8.nsg13_lv_nmos[vds] - @n.xmargins.xm8.nsg13_lv_nmos[vdss])
let margin = 1000*margin
echo "stage2_margin_mv = $&margin"

* DIFFERENTIAL LOOP, VOLTAGE THEN CURRENT INJECTION
ac dec 20 1 1g
let vx1 = v(outp)
let ip1 = i(vip)
let gain = (v(outp_o) - v(outn_o))/(v(wp) - v(wn))
let gaindb = db(gain[0])
let gmag = abs(gain)
meas ac fu_ota when gmag=1 fall=last
let gbw = fu_ota/1e6
echo "gbw_mhz = $&gbw"
echo "gain_db = $&gaindb"
alter vip acmag=0
alter vin acmag=0
alter iip acmag=1
alter iin acmag=1
ac dec 20 1 1g
let tdiff = 1/(1/(2*(ac1.ip1*v(outp) - ac1.vx1*i(vip)) + ac1.vx1 + i(vip)) - 1)
let tmag = abs(tdiff)
let tph = 180/pi*cph(tdiff)
meas ac fu_diff when tmag=1 fall=last
meas ac ph_diff find tph at=fu_diff
let pm = 180 + ph_diff - 360*ceil(ph_diff/360)
let fu = fu_diff/1e6
echo "pm_deg = $&pm"
echo "loop_unity_mhz = $&fu"

* COMMON-MODE LOOP
* The loop closes inside the OTA, so its return ratio is taken from two runs. A step at the
* reference input gives the path from cmfb to the sense node, and a common-mode current at the
* outputs gives the amplifier's path from the sense node back to cmfb. Their product excludes the
* amplifier's common-mode response, which skews the closed-loop estimate H/(1 - H).
alter iip acmag=0
alter iin acmag=0
alter vcmac acmag=1
ac dec 20 1 1g
let forward = v(xota.cms)/v(xota.cmfb)
alter vcmac acmag=0
alter iip acmag=1
alter iin acmag=1 acphase=180
ac dec 20 1 1g
let tcm = -ac3.forward*v(xota.cmfb)/v(xota.cms)
let cmag = abs(tcm)
let cph = 180/pi*cph(tcm)
meas ac fu_cm when cmag=1 fall=last
meas ac ph_cm find cph at=fu_cm
let cmpm = 180 + ph_cm - 360*ceil(ph_cm/360)
let fucm = fu_cm/1e6
echo "cm_pm_deg = $&cmpm"
echo "cm_unity_mhz = $&fucm"

.endc
.end
