power: supply power over 32 clocks after ready
.include harness.spice
.include sequencer_cells.spice
.include rest_state.spice

.param t_enable=2u

vinp inp_src 0 0.6
vinn inn_src 0 0.6
ven enable_src 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
vrst rst_n_src 0 {vdd}

.control
save v(ready) v(vdd) i(vsup) i(v.xdut.xseq.vlogic)
tran 10n 270u 0 100n

* 32 whole clocks from the first clock after ready
let power = -i(vsup)*v(vdd)
let idd = -i(vsup)
let plogic = i(v.xdut.xseq.vlogic)*v(vdd)
meas tran t_ready when v(ready)=0.6 rise=1
let start = (floor(t_ready/3.90625u)+1)*3.90625u
let stop = start + 32*3.90625u
meas tran power_avg avg power from=$&start to=$&stop
meas tran idd_avg avg idd from=$&start to=$&stop
meas tran logic_avg avg plogic from=$&start to=$&stop
let active_uw = power_avg*1e6
let logic_uw = logic_avg*1e6
let supply_ua = idd_avg*1e6
* A run that stopped before the window ends gives no figure.
let tlast = time[length(time)-1]
if tlast lt stop
  echo "active_uw = nan"
  echo "logic_uw = nan"
  echo "supply_ua = nan"
else
  echo "active_uw = $&active_uw"
  echo "logic_uw = $&logic_uw"
  echo "supply_ua = $&supply_ua"
end
.endc
.end
