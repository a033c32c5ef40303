wake: bias and OTA branch currents and output common modes 20 us after enable, from a long sleep
.include harness.spice
.include sequencer_cells.spice
.include ota_branches.spice

.param t_enable=5u

vinp inp_src 0 0.6
vinn inn_src 0 0.6
ven enable_src 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
vrst rst_n_src 0 {vdd}

* After a long sleep the floating outputs have leaked to vdd while the wells stayed
* near vcm, which is the worst start for the well junction.
.ic v(xdut.s1p)=0.6 v(xdut.s1n)=0.6 v(xdut.s2p)=0.6 v(xdut.s2n)=0.6
.ic v(xdut.o1p)={vdd} v(xdut.o1n)={vdd} v(xdut.o2p)={vdd} v(xdut.o2n)={vdd}

* OTA BRANCH REPLICAS
* The extracted ota's devices are renumbered fingers, so its branch currents are read from
* replicas on its node voltages.
xbranches1 vdd 0 xdut.iota1 xdut.icm1 xdut.xota1.tail xdut.xota1.o1n xdut.xota1.o1p xdut.xota1.cmfb
+ xdut.xota1.s9p xdut.xota1.s9n xdut.xota1.bo xdut.xota1.ncm xdut.xota1.ncs ota_branches
xbranches2 vdd 0 xdut.iota2 xdut.icm2 xdut.xota2.tail xdut.xota2.o1n xdut.xota2.o1p xdut.xota2.cmfb
+ xdut.xota2.s9p xdut.xota2.s9n xdut.xota2.bo xdut.xota2.ncm xdut.xota2.ncs ota_branches

* BIAS RESISTOR COPY
* Design value of every bias current at a corner: 450 nA x (T/300.15 K) x (R27/R), with R this
* copy of the bias resistor at 70 mV and R27 = 167.8 kOhm its typical value, as in the startup bench.
vrs rs_top 0 0.07
xrs rs_top rs_bot 0 rppd w=0.5u l=82u b=3
vrsi rs_bot 0 0
btk tk 0 v=temper+273.15

.control
save i(vrsi) v(tk) v(ready) v(vdd) v(xdut.rst)
save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.s1p) v(xdut.s1n) v(xdut.xota1.tail)
save @n.xdut.xbias.xmo1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmo2.nsg13_lv_nmos[ids]
save @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids]
save @n.xbranches1.xmt.nsg13_lv_pmos[ids] @n.xbranches1.xm9.nsg13_lv_pmos[ids] @n.xbranches1.xm10.nsg13_lv_pmos[ids] @n.xbranches1.xmh.nsg13_lv_pmos[ids]
save @n.xbranches1.xm15.nsg13_lv_nmos[ids] @n.xbranches1.xm3c.nsg13_lv_nmos[ids] @n.xbranches1.xm4c.nsg13_lv_nmos[ids]
save @n.xbranches2.xmt.nsg13_lv_pmos[ids] @n.xbranches2.xm9.nsg13_lv_pmos[ids] @n.xbranches2.xm10.nsg13_lv_pmos[ids] @n.xbranches2.xmh.nsg13_lv_pmos[ids]
save @n.xbranches2.xm15.nsg13_lv_nmos[ids] @n.xbranches2.xm3c.nsg13_lv_nmos[ids] @n.xbranches2.xm4c.nsg13_lv_nmos[ids]
tran 10n 165u 0 100n

let cm1 = (v(xdut.o1p)+v(xdut.o1n))/2
let cm2 = (v(xdut.o2p)+v(xdut.o2n))/2
let well_p = v(xdut.xota1.tail)-v(xdut.s1p)
let well_n = v(xdut.xota1.tail)-v(xdut.s1n)

* BRANCH CURRENTS
* Each current is read at exactly 20 us after enable and again 35 clocks later, at the same
* phase of the clock, as its final value. The bias cell's output mirrors and the OTAs' own
* tail, second-stage and common-mode branches are read, so a slow node inside an OTA shows.
* The first reading falls in the integrator reset and the second in phase 1 of conversion.
* Readings taken in reset run towards the one in conversion, so both states bias the OTAs
* alike, to within 0.25 % on one side's load branch at ss_cold.
let t_wake = 25u
let t_final = 25u + 35*3.90625u
let settle_pct = 0
let currents_dead = 0
foreach vector @n.xdut.xbias.xmo1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmo2.nsg13_lv_nmos[ids] @n.xdut.xbias.xmo3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmo4.nsg13_lv_pmos[ids] @n.xbranches1.xmt.nsg13_lv_pmos[ids] @n.xbranches1.xm9.nsg13_lv_pmos[ids] @n.xbranches1.xm10.nsg13_lv_pmos[ids] @n.xbranches1.xmh.nsg13_lv_pmos[ids] @n.xbranches1.xm15.nsg13_lv_nmos[ids] @n.xbranches1.xm3c.nsg13_lv_nmos[ids] @n.xbranches1.xm4c.nsg13_lv_nmos[ids] @n.xbranches2.xmt.nsg13_lv_pmos[ids] @n.xbranches2.xm9.nsg13_lv_pmos[ids] @n.xbranches2.xm10.nsg13_lv_pmos[ids] @n.xbranches2.xmh.nsg13_lv_pmos[ids] @n.xbranches2.xm15.nsg13_lv_nmos[ids] @n.xbranches2.xm3c.nsg13_lv_nmos[ids] @n.xbranches2.xm4c.nsg13_lv_nmos[ids]
  * A vector that does not exist would leave the previous branch here, so it is cleared first.
  let branch = 0*time
  let branch = abs($vector)
  let i_wake = -1
  let i_final = -1
  meas tran i_wake find branch at=$&t_wake
  meas tran i_final find branch at=$&t_final
  let share = abs(i_wake/i_final-1)*100
  echo "$vector: $&i_wake A at 20 us, $&i_final A final, $&share %"
  if share > settle_pct
    let settle_pct = share
  end
  if i_wake lt 0
    let currents_dead = currents_dead + 1
  end
  if i_final lt 1e-8
    let currents_dead = currents_dead + 1
  end
end
let iota1 = abs(@n.xdut.xbias.xmo1.nsg13_lv_nmos[ids])
let iota2 = abs(@n.xdut.xbias.xmo2.nsg13_lv_nmos[ids])
let icm1 = abs(@n.xdut.xbias.xmo3.nsg13_lv_pmos[ids])
let icm2 = abs(@n.xdut.xbias.xmo4.nsg13_lv_pmos[ids])
* Waveform for the datasheet plot
let ota1_m9 = abs(@n.xbranches1.xm9.nsg13_lv_pmos[ids])
wrdata wake_wave.txt cm1 cm2 iota1 icm1 ota1_m9 v(ready)

meas tran iota1_final find iota1 at=$&t_final
meas tran iota2_final find iota2 at=$&t_final
meas tran icm1_final find icm1 at=$&t_final
meas tran icm2_final find icm2 at=$&t_final
meas tran cm1_wake find cm1 at=$&t_wake
meas tran cm2_wake find cm2 at=$&t_wake
meas tran cm1_final find cm1 at=$&t_final
meas tran cm2_final find cm2 at=$&t_final
meas tran well_p_max max well_p from=5u to=165u
meas tran well_n_max max well_n from=5u to=165u
let well_forward = well_p_max
if well_n_max > well_p_max
  let well_forward = well_n_max
end
echo "well_forward_v = $&well_forward"

* A run that stopped early gives no final values, so every figure is nan.
let tlast = time[length(time)-1]
let short_run = tlast lt t_final

* INTEGRATOR RESET AFTER RELEASE
* Highest level of the buffered reset from 100 ns after it first falls to the end of the run,
* so a pulse of rst_int in conversion shows here.
let half_vdd = v(vdd)[0]/2
let t_rst_fall = -1
let rst_after = -1
meas tran t_rst_fall when v(xdut.rst)=$&half_vdd fall=1
let rst_from = t_rst_fall + 100n
if t_rst_fall gt 0
  if rst_from lt tlast
    meas tran rst_after max v(xdut.rst) from=$&rst_from to=$&tlast
  end
end
let rst_good = (t_rst_fall gt 0) * (rst_after gt -0.5) * (tlast ge 164.999u)
if rst_good gt 0
  echo "rst_after_release_v = $&rst_after"
else
  echo "rst_after_release_v = nan"
end

* FIGURES
* A final current outside 25% of its design value, or a final common mode more than 50 mV from
* vcm, means a dead or misbiased circuit, so the figure is printed as nan.
meas tran irs avg i(vrsi) from=160u to=163.90625u
meas tran tkel avg v(tk) from=160u to=163.90625u
let design = 4.5e-7*(tkel/300.15)*(167.8k*irs/0.07)
let bias_dead = (abs(iota1_final/design-1) gt 0.25) + (abs(iota2_final/design-1) gt 0.25)
let bias_dead = bias_dead + (abs(icm1_final/design-1) gt 0.25) + (abs(icm2_final/design-1) gt 0.25)
let bias_dead = bias_dead + currents_dead
let cm_dead = (abs(cm1_final-0.6) gt 0.05) + (abs(cm2_final-0.6) gt 0.05)
let cm_mv = 0
let drift = abs(cm1_wake-cm1_final)*1000
if drift > cm_mv
  let cm_mv = drift
end
let drift = abs(cm2_wake-cm2_final)*1000
if drift > cm_mv
  let cm_mv = drift
end
let design_na = design*1e9
echo "design_na = $&design_na"
if short_run > 0
  let bias_dead = 1
  let cm_dead = 1
end
if bias_dead > 0
  echo "bias_settle_pct = nan"
else
  echo "bias_settle_pct = $&settle_pct"
end
if cm_dead > 0
  echo "cm_settle_mv = nan"
else
  echo "cm_settle_mv = $&cm_mv"
end
.endc
.end
