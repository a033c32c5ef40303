comparator bench: offset, resolution at 1 mV, supply current and kickback
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tper=3.90625u tfirst=1u
.param vcm=0.6 voffset=0 vstep=1m

* SUPPLIES
vdut vddq 0 {vdd}
vaux vdda 0 {vdd}

* CLOCK THROUGH THE CLOCK GENERATOR
vclk clksrc 0 pulse({vdd} 0 {tfirst} 2n 2n {tper/2-2n} {tper})
xclk clk clksrc vdda 0 sg13g2_inv_1
ven ensrc 0 0
xen en ensrc vdda 0 sg13g2_inv_1
xgen vdda 0 clk en q p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db p2n p2nb clockgen
cl1 p1 0 100f
cl2 p1b 0 100f
cl3 p1e 0 100f
cl4 p1eb 0 100f
cl5 p2 0 100f
cl6 p2b 0 100f
cl7 p2e 0 100f
cl8 p2eb 0 100f
cl9 p2d 0 100f
cl10 p2db 0 100f
cl11 p2n 0 100f
cl12 p2nb 0 100f

* INPUT
* The sign alternates every cycle, changing in mid phi2, so the latch
* flips on every decision.
vsign sign 0 pulse(-1 1 {tfirst-tper/4} 1n 1n {tper-1n} {2*tper})
bsrcp srcp 0 v={vcm + (voffset + vstep*v(sign))/2}
bsrcn srcn 0 v={vcm - (voffset + vstep*v(sign))/2}
* OTA2's output in hold is modelled as 10 kOhm with Ci2 to ground
rsp srcp inp 10k
rsn srcn inn 10k
cip inp 0 0.5p
cin inn 0 0.5p

xdut vddq 0 inp inn p1e q qb comparator
xout bit qb vdda 0 sg13g2_buf_1
cbit bit 0 20f

.options method=gear reltol=1e-4
.save v(p1) v(p1e) v(q) v(qb) v(inp) v(inn) v(srcp) v(srcn) i(vdut) v(vddq)

.control
set num_threads=1
let tper = 3.90625e-6
let tfirst = 1e-6
let failed = 0

* OFFSET BY BISECTION
* Each trial is one decision in the first phi1 from a fresh start.
alterparam vstep = 0
let low = -60e-3
let high = 60e-3
let tdecide = tfirst + tper/2 - 20e-9
let trial = 0
repeat 14
  let trial = (low + high)/2
  alterparam voffset = $&trial
  reset
  tran 0.5n $&tdecide 0 5n uic
  meas tran qdecided find v(q) at=$&tdecide
  meas tran qbdecided find v(qb) at=$&tdecide
  if qdecided > qbdecided
    let high = trial
  else
    let low = trial
  end
  destroy all
end
let offset = (low + high)/2
if abs(offset) > 59e-3
  let failed = failed + 1
  echo "offset search hit its range"
end

* DECISIONS AT 1 mV ABOUT THE TRIP POINT
alterparam voffset = $&offset
alterparam vstep = 1e-3
reset
let tstop = tfirst + 6*tper
tran 0.5n $&tstop 0 5n uic
meas tran vsupply find v(vddq) at=0.5e-6
let half = vsupply/2

let tres = 0
foreach k 2 3 4 5
  let tfrom = tfirst + $k*tper
  let tclock = -1
  let tout = -1
  meas tran tclock when v(p1e)=$&half rise=1 td=$&tfrom
  if $k = 2 or $k = 4
    meas tran tout when v(q)=$&half rise=1 td=$&tfrom
  else
    meas tran tout when v(qb)=$&half rise=1 td=$&tfrom
  end
  if tclock < 0 or tout < 0 or tout > tfrom + tper/2
    let failed = failed + 1
    echo "no decision in cycle $k"
  end
  if tout - tclock > tres
    let tres = tout - tclock
  end
end

let tfrom = tfirst + 2*tper
let tto = tfrom + 4*tper
meas tran icomp avg i(vdut) from=$&tfrom to=$&tto
let kickp = v(inp) - v(srcp)
let kickn = v(inn) - v(srcn)
let kickd = kickp - kickn
meas tran kickpmax max kickp from=$&tfrom to=$&tto
meas tran kickpmin min kickp from=$&tfrom to=$&tto
meas tran kickdmax max kickd from=$&tfrom to=$&tto
meas tran kickdmin min kickd from=$&tfrom to=$&tto
let kick = kickpmax
if -kickpmin > kick
  let kick = -kickpmin
end
let kickdiff = kickdmax
if -kickdmin > kickdiff
  let kickdiff = -kickdmin
end

let offsetmv = offset*1e3
echo "offset_mv = $&offsetmv"
if failed > 0
  echo "tres_ns = nan"
else
  let tresns = tres*1e9
  echo "tres_ns = $&tresns"
end
let idd = -icomp*1e6
let kickmv = kick*1e3
let kickdiffmv = kickdiff*1e3
echo "idd_ua = $&idd"
echo "kickback_mv = $&kickmv"
echo "kickback_diff_mv = $&kickdiffmv"
.endc
.end
