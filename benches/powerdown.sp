powerdown: supply current after enable falls from conversion, clock running, read where it has settled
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
* 40 clocks after enable falls
tran 10n 306.25u 0 100n

let period = 3.90625e-6
let t_off = 150e-6
let idd = -i(vsup)
let ilogic = i(v.xdut.xseq.vlogic)
let tlast = time[length(time)-1]

* CONVERSION BEFORE POWER-DOWN
let t_ready = -1
meas tran t_ready when v(ready)=0.6 rise=1
let converting = (t_ready gt 0) * (t_ready lt t_off)
if converting gt 0
  let ready_us = t_ready*1e6
  echo "ready_us = $&ready_us"
else
  echo "ready_us = nan"
end

* ONE-CLOCK MEANS
let clocks = floor((tlast - t_off)/period)
if clocks lt 1
  let clocks = 1
end
let clock_idd = vector(clocks)
let clock_logic = vector(clocks)
let unmeasured = 0
let index = 0
while index lt clocks
  let start = t_off + index*period
  let stop = start + period
  let idd_clock = -1e30
  let logic_clock = -1e30
  meas tran idd_clock avg idd from=$&start to=$&stop
  meas tran logic_clock avg ilogic from=$&start to=$&stop
  if idd_clock lt -1e29
    let unmeasured = unmeasured + 1
  end
  if logic_clock lt -1e29
    let unmeasured = unmeasured + 1
  end
  let clock_idd[index] = idd_clock
  let clock_logic[index] = logic_clock
  let index = index + 1
end

* SETTLED WINDOW
* Ten-clock windows start one clock apart, the first ten clocks after enable falls, so that the
* window before it also lies in power-down. The first whose mean differs from that of the ten
* clocks before it by under 2 % is read.
let window = 10
let read_from = -1
let step_pct = -1
while window + 10 le clocks
  let now = 0
  let before = 0
  let index = 0
  while index lt 10
    let now = now + clock_idd[window + index]
    let before = before + clock_idd[window - 10 + index]
    let index = index + 1
  end
  let change = abs(now/before - 1)*100
  let start_us = window*period*1e6
  let now_na = now/10*1e9
  echo "window from $&start_us us after enable falls: $&now_na nA, $&change % from the ten clocks before"
  if read_from lt 0
    if change lt 2
      let read_from = window
      let step_pct = change
    end
  end
  let window = window + 1
end

* FIGURES
* A run that stopped before a settled window, one that never reached ready, or a failed
* measure gives no figure.
let good = (read_from ge 0) * converting * (unmeasured eq 0)
if good gt 0
  let idd_sum = 0
  let logic_sum = 0
  let index = 0
  while index lt 10
    let idd_sum = idd_sum + clock_idd[read_from + index]
    let logic_sum = logic_sum + clock_logic[read_from + index]
    let index = index + 1
  end
  let idd_na = idd_sum/10*1e9
  let logic_na = logic_sum/10*1e9
  let analog_na = idd_na - logic_na
  let read_us = read_from*period*1e6
  let last_na = 0
  let index = clocks - 10
  while index lt clocks
    let last_na = last_na + clock_idd[index]/10*1e9
    let index = index + 1
  end
  echo "idd_na = $&idd_na"
  echo "logic_na = $&logic_na"
  echo "analog_na = $&analog_na"
  echo "settle_pct = $&step_pct"
  echo "read_us = $&read_us"
  echo "last_na = $&last_na"
else
  echo "idd_na = nan"
  echo "logic_na = nan"
  echo "analog_na = nan"
  echo "settle_pct = nan"
  echo "read_us = nan"
  echo "last_na = nan"
end
let stopped_us = tlast*1e6
echo "stopped_us = $&stopped_us"
.endc
.end
