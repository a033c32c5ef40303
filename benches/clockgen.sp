clockgen bench: non-overlap, early lead, supply current and power-down leakage
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tper=3.90625u tfirst=0.5u tenoff={tfirst+6*tper+1u}

* SUPPLIES
vdut vddc 0 {vdd}
vaux vdda 0 {vdd}

* CLOCK, ENABLE AND BIT
vclk clksrc 0 pulse({vdd} 0 {tfirst} 2n 2n {tper/2-2n} {tper})
xclk clk clksrc vdda 0 sg13g2_inv_1
ven ensrc 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0 {tenoff} 0 {tenoff+2n} {vdd})
xen en ensrc vdda 0 sg13g2_inv_1
* The bit toggles on every rising p1 and is held in power-down, as the
* comparator's latch does.
xbit d dbar p1 dbar en vdda 0 sg13g2_dfrbp_1

xdut vddc 0 clk en d p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db p2n p2nb clockgen

* SWITCH GATE LOADS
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

.options method=gear reltol=1e-4
.save v(clk) v(en) v(d) v(vddc) i(vdut) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(p2d) v(p2db) v(p2n) v(p2nb)

.control
set num_threads=1
* The step limit is that of the whole-circuit runs, so the points a clock compare with theirs.
tran 0.5n 85u 0 100n uic

let tper = 3.90625e-6
let tfirst = 0.5e-6
let tenoff = tfirst + 6*tper + 1e-6
let failed = 0
meas tran vsupply find v(vddc) at=1u
let half = vsupply/2

let gap12 = 1
let gap21 = 1
let lead1 = 1
let lead2 = 1
let edge = 0
let glitch = 0
let settle = 0

* two cycles, one for each value of the bit, and both phase ends in each
foreach k 2 3
  if $k = 2
    set steer = p2d
    set steerb = p2db
    set idle = p2n
    set idleb = p2nb
  else
    set steer = p2n
    set steerb = p2nb
    set idle = p2d
    set idleb = p2db
  end

  foreach phase 1 2
    if $phase = 1
      let tfrom = tfirst + $k*tper + tper/2
      set offfall = ( p1 p1e )
      set offrise = ( p1b p1eb )
      set onrise = ( p2 p2e $steer )
      set onfall = ( p2b p2eb $steerb )
      set earlyfall = p1e
      set earlyrise = p1eb
      set latefall = ( p1 )
      set laterise = ( p1b )
    else
      let tfrom = tfirst + ($k+1)*tper
      set offfall = ( p2 p2e $steer )
      set offrise = ( p2b p2eb $steerb )
      set onrise = ( p1 p1e )
      set onfall = ( p1b p1eb )
      set earlyfall = p2e
      set earlyrise = p2eb
      set latefall = ( p2 $steer )
      set laterise = ( p2b $steerb )
    end

    let lastoff = 0
    let firston = 1
    let laston = 0
    let lastearly = 0
    let firstlate = 1
    foreach s $offfall
      let tx = -1
      meas tran tx when v($s)=$&half fall=1 td=$&tfrom
      if tx < 0
        let failed = failed + 1
      end
      if tx > lastoff
        let lastoff = tx
      end
    end
    foreach s $offrise
      let tx = -1
      meas tran tx when v($s)=$&half rise=1 td=$&tfrom
      if tx < 0
        let failed = failed + 1
      end
      if tx > lastoff
        let lastoff = tx
      end
    end
    foreach s $onrise
      let tx = -1
      meas tran tx when v($s)=$&half rise=1 td=$&tfrom
      if tx < 0
        let failed = failed + 1
      end
      if tx < firston
        let firston = tx
      end
      if tx > laston
        let laston = tx
      end
    end
    foreach s $onfall
      let tx = -1
      meas tran tx when v($s)=$&half fall=1 td=$&tfrom
      if tx < 0
        let failed = failed + 1
      end
      if tx < firston
        let firston = tx
      end
      if tx > laston
        let laston = tx
      end
    end

* EARLY LEAD
    let tx = -1
    meas tran tx when v($earlyfall)=$&half fall=1 td=$&tfrom
    let lastearly = tx
    let tx = -1
    meas tran tx when v($earlyrise)=$&half rise=1 td=$&tfrom
    if tx > lastearly
      let lastearly = tx
    end
    foreach s $latefall
      let tx = -1
      meas tran tx when v($s)=$&half fall=1 td=$&tfrom
      if tx < firstlate
        let firstlate = tx
      end
    end
    foreach s $laterise
      let tx = -1
      meas tran tx when v($s)=$&half rise=1 td=$&tfrom
      if tx < firstlate
        let firstlate = tx
      end
    end
    if lastearly < 0 or firstlate < 0
      let failed = failed + 1
    end

* CLOCK EDGE TO LAST OUTPUT
    let tclk = -1
    meas tran tclk when v(clk)=$&half cross=1 td=$&tfrom
    if tclk < 0
      let failed = failed + 1
    end
    if laston - tclk > settle
      let settle = laston - tclk
    end

    if $phase = 1
      if firston - lastoff < gap12
        let gap12 = firston - lastoff
      end
      if firstlate - lastearly < lead1
        let lead1 = firstlate - lastearly
      end
    else
      if firston - lastoff < gap21
        let gap21 = firston - lastoff
      end
      if firstlate - lastearly < lead2
        let lead2 = firstlate - lastearly
      end
    end
  end

* IDLE STEERING OUTPUTS
  let tfrom = tfirst + $k*tper
  let tto = tfrom + tper
  meas tran tfrom when v(p1)=$&half rise=1 td=$&tfrom
  meas tran idlepeak max v($idle) from=$&tfrom to=$&tto
  meas tran idlebdip min v($idleb) from=$&tfrom to=$&tto
  if idlepeak > glitch
    let glitch = idlepeak
  end
  if vsupply - idlebdip > glitch
    let glitch = vsupply - idlebdip
  end
end

* EDGES INTO 100 fF
let tfrom = tfirst + 2*tper
foreach s p1 p1b p2 p2b p2d p2db
  let tlow = -1
  let thigh = -1
  meas tran tlow when v($s)=$&vsupply*0.1 rise=1 td=$&tfrom
  meas tran thigh when v($s)=$&vsupply*0.9 rise=1 td=$&tfrom
  if tlow < 0 or thigh < 0
    let failed = failed + 1
  end
  if thigh - tlow > edge
    let edge = thigh - tlow
  end
  let tlow = -1
  let thigh = -1
  meas tran thigh when v($s)=$&vsupply*0.9 fall=1 td=$&tfrom
  meas tran tlow when v($s)=$&vsupply*0.1 fall=1 td=$&tfrom
  if tlow < 0 or thigh < 0
    let failed = failed + 1
  end
  if tlow - thigh > edge
    let edge = tlow - thigh
  end
end

* SUPPLY CURRENT
let tfrom = tfirst + 2*tper
let tto = tfrom + 4*tper
meas tran iactive avg i(vdut) from=$&tfrom to=$&tto
let tfrom = tenoff + 20e-6
let tto = tfrom + 10*tper
meas tran ileak avg i(vdut) from=$&tfrom to=$&tto
meas tran p2rest min v(p2) from=$&tfrom to=$&tto
meas tran p1rest max v(p1) from=$&tfrom to=$&tto
if p2rest < 0.9*vsupply or p1rest > 0.1*vsupply
  let failed = failed + 1
  echo "power-down does not rest in phi2"
end

if failed > 0
  echo "gap12_ns = nan"
  echo "gap21_ns = nan"
  echo "lead1_ns = nan"
  echo "lead2_ns = nan"
  echo "edge_ns = nan"
  echo "settle_ns = nan"
  echo "glitch_mv = nan"
else
  let gap12ns = gap12*1e9
  let gap21ns = gap21*1e9
  let lead1ns = lead1*1e9
  let lead2ns = lead2*1e9
  let edgens = edge*1e9
  let settlens = settle*1e9
  let glitchmv = glitch*1e3
  echo "gap12_ns = $&gap12ns"
  echo "gap21_ns = $&gap21ns"
  echo "lead1_ns = $&lead1ns"
  echo "lead2_ns = $&lead2ns"
  echo "edge_ns = $&edgens"
  echo "settle_ns = $&settlens"
  echo "glitch_mv = $&glitchmv"
end
let idd = -iactive*1e6
let leak = -ileak*1e9
echo "idd_ua = $&idd"
echo "leak_na = $&leak"

* TIME POINTS A CLOCK
let tfrom = tfirst + 2*tper
let tto = tfrom + 4*tper
let inside = (time ge tfrom) * (time lt tto)
let points = mean(inside)*length(inside)/4
echo "points_per_clock = $&points"
rusage totalcputime totiter accept rejected
.endc
.end
