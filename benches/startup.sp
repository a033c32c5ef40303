startup of the bias after a slow supply ramp and after enable
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/ota_wells.spice

* Two copies run side by side: copy a sees a 1 ms supply ramp with enable tied to the supply, copy b
* a full supply with enable high from 5 us to 900 us.
* SUPPLIES AND ENABLES
vdda vdda 0 pwl(0 0 1m {vdd})
vena ena_src 0 pwl(0 0 1m {vdd})
vddb vddb 0 {vdd}
venb enb_src 0 pwl(0 0 5u 0 5.002u {vdd} 900u {vdd} 900.002u 0)
vcms vcm_src 0 0.6

* COPY A
xbufa ena ena_src vdda 0 sg13g2_buf_1
rcma vcm_src vcma 100
xbiasa vdda 0 ena vcma iota1a iota2a icm1a icm2a vgba bias
vi1a iota1ao iota1a 0
vi2a iota2ao iota2a 0
vc1a icm1a icm1ao 0
vc2a icm2a icm2ao 0
xota1a vdda 0 outn1a outp1a outp1a outn1a vcma iota1ao icm1ao vgba ota
xwells1a outn1a outp1a 0 ota_wells
xota2a vdda 0 outn2a outp2a outp2a outn2a vcma iota2ao icm2ao vgba ota
xwells2a outn2a outp2a 0 ota_wells
cl1pa outp1a 0 1p
cl1na outn1a 0 1p
cl2pa outp2a 0 1p
cl2na outn2a 0 1p

* COPY B
xbufb enb enb_src vddb 0 sg13g2_buf_1
rcmb vcm_src vcmb 100
xbiasb vddb 0 enb vcmb iota1b iota2b icm1b icm2b vgbb bias
vi1b iota1bo iota1b 0
vi2b iota2bo iota2b 0
vc1b icm1b icm1bo 0
vc2b icm2b icm2bo 0
xota1b vddb 0 outn1b outp1b outp1b outn1b vcmb iota1bo icm1bo vgbb ota
xwells1b outn1b outp1b 0 ota_wells
xota2b vddb 0 outn2b outp2b outp2b outn2b vcmb iota2bo icm2bo vgbb ota
xwells2b outn2b outp2b 0 ota_wells
cl1pb outp1b 0 1p
cl1nb outn1b 0 1p
cl2pb outp2b 0 1p
cl2nb outn2b 0 1p

* BIAS RESISTOR COPY
* The beta multiplier holds gm near 1/R, so in weak inversion its current follows T/R. The design
* value of every bias current at a corner is 450 nA x (T/300.15 K) x (R27/R), where R is this copy
* of the bias resistor at 70 mV and R27 = 167.8 kOhm its value at the typical corner.
vrs rs_top 0 0.07
xrs rs_top rs_bot 0 rppd w=0.5u l=82u b=3
vrsi rs_bot 0 0
btk tk 0 v=temper+273.15

* Zero-volt sources read the bias currents here. A whole-circuit bench can read them with
* .probe i(xbias:iota1) and the like, or through @ vectors of the OTA's diode devices.

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.5u 1.2m

* Copy b is read 95 to 195 us after enable. A bias that needs longer to start has failed its
* wake-up, and at ss_cold one without its start-up branch stays near zero for over 400 us.
meas tran ramp_vi1 avg i(vi1a) from=1.1m to=1.2m
meas tran step_vi1 avg i(vi1b) from=100u to=200u
meas tran wake_vi1 find i(vi1b) at=25u
meas tran ramp_vi2 avg i(vi2a) from=1.1m to=1.2m
meas tran step_vi2 avg i(vi2b) from=100u to=200u
meas tran wake_vi2 find i(vi2b) at=25u
meas tran ramp_vc1 avg i(vc1a) from=1.1m to=1.2m
meas tran step_vc1 avg i(vc1b) from=100u to=200u
meas tran wake_vc1 find i(vc1b) at=25u
meas tran ramp_vc2 avg i(vc2a) from=1.1m to=1.2m
meas tran step_vc2 avg i(vc2b) from=100u to=200u
meas tran wake_vc2 find i(vc2b) at=25u
meas tran ienable avg i(vddb) from=100u to=200u
meas tran ileak avg i(vddb) from=1.1m to=1.2m
meas tran irs avg i(vrsi) from=1.1m to=1.2m
meas tran tkel avg v(tk) from=1.1m to=1.2m

* FIGURES
* A current outside 25% of its design value means a dead or misbiased loop, so it is printed as nan.
let rkohm = 0.07/irs/1000
echo "rppd_kohm = $&rkohm"
let design = 4.5e-7*(tkel/300.15)*(167.8/rkohm)
let dna = design*1e9
echo "design_na = $&dna"
let err = 0
let wake = 0
let dead = 0
let err = max(err, 100*abs(ramp_vi1/step_vi1 - 1))
let wake = max(wake, 100*abs(wake_vi1/step_vi1 - 1))
let dead = dead + (abs(abs(step_vi1)/design - 1) gt 0.25) + (abs(abs(ramp_vi1)/design - 1) gt 0.25)
let cur = abs(step_vi1)*1e9
echo "iota1_na = $&cur"
let err = max(err, 100*abs(ramp_vi2/step_vi2 - 1))
let wake = max(wake, 100*abs(wake_vi2/step_vi2 - 1))
let dead = dead + (abs(abs(step_vi2)/design - 1) gt 0.25) + (abs(abs(ramp_vi2)/design - 1) gt 0.25)
let cur = abs(step_vi2)*1e9
echo "iota2_na = $&cur"
let err = max(err, 100*abs(ramp_vc1/step_vc1 - 1))
let wake = max(wake, 100*abs(wake_vc1/step_vc1 - 1))
let dead = dead + (abs(abs(step_vc1)/design - 1) gt 0.25) + (abs(abs(ramp_vc1)/design - 1) gt 0.25)
let cur = abs(step_vc1)*1e9
echo "icm1_na = $&cur"
let err = max(err, 100*abs(ramp_vc2/step_vc2 - 1))
let wake = max(wake, 100*abs(wake_vc2/step_vc2 - 1))
let dead = dead + (abs(abs(step_vc2)/design - 1) gt 0.25) + (abs(abs(ramp_vc2)/design - 1) gt 0.25)
let cur = abs(step_vc2)*1e9
echo "icm2_na = $&cur"
if dead gt 0
  echo "bias_error_pct = nan"
else
  echo "bias_error_pct = $&err"
end
echo "bias_wake_pct = $&wake"
let idd = -ienable*1e6
echo "enabled_idd_ua = $&idd"
let leak = -ileak*1e9
echo "pd_leak_na = $&leak"
.endc
.end
