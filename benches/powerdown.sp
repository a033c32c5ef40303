powerdown: supply current after enable falls from conversion, clock running
.include harness.spice
.include sequencer_cells.spice
.include rest_state.spice

.param t_enable=2u
.param t_off=150u

vinp inp_src 0 0.6
vinn inn_src 0 0.6
ven enable_src 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd} {t_off} {vdd} {t_off+2n} 0)
vrst rst_n_src 0 {vdd}

.control
save v(ready) i(vsup) i(v.xdut.xseq.vlogic)
tran 10n 210u 0 100n

* ten clocks from 20 us after enable falls
let idd = -i(vsup)
let ilogic = i(v.xdut.xseq.vlogic)
meas tran t_ready when v(ready)=0.6 rise=1
meas tran idd_avg avg idd from=170u to=209.0625u
meas tran logic_avg avg ilogic from=170u to=209.0625u
let idd_na = idd_avg*1e9
let logic_na = logic_avg*1e9
let analog_na = idd_na - logic_na
* A run that stopped before the window ends gives no figure.
let tlast = time[length(time)-1]
if tlast lt 209.0625u
  echo "idd_na = nan"
  echo "logic_na = nan"
  echo "analog_na = nan"
else
  echo "idd_na = $&idd_na"
  echo "logic_na = $&logic_na"
  echo "analog_na = $&analog_na"
end
echo "ready_us = $&t_ready"
.endc
.end
