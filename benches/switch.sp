input switch settling with Cs1 over the input range

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=3.90625u
.param edge=2n
.param phase_width=1911n
.param early=5n
.param vcm_level=0.6
.param w_input=4u
.param w_top=1u
.param w_reference=1u

* PHASE SOURCES
* Each phase source drives a kit inverter for the gate-bar rail, and a second
* inverter makes the gate rail, so both edges are real.
* The run opens in phi1, so that the operating point has every plate tied.
vp1 s1 0 pulse({vdd} 0 {phase_width+20n} {edge} {edge} {period-phase_width-2*edge} {period})
vp1e s1e 0 pulse({vdd} 0 {phase_width+20n-early} {edge} {edge} {period-phase_width-2*edge+early} {period})
vp2 s2 0 pulse(0 {vdd} {period/2+20n} {edge} {edge} {phase_width} {period})
vp2e s2e 0 pulse(0 {vdd} {period/2+20n} {edge} {edge} {phase_width-early} {period})
vsupply vdd 0 dc {vdd}
vcm vcm_source 0 dc {vcm_level}
rcm vcm_source vcm 100

* ONE DIFFERENTIAL SAMPLER
* In phi2 every bottom plate goes to the reference on the far side of its input,
* so the next sampling phase starts from the largest step the loop can give.
.subckt sampler s1 s1e s2 s2e vdd vcm vinp=0.6
.param vinn={1.2-vinp}
.param refp_side={vinp >= 0.6 ? 0.35 : 0.85}
.param refn_side={vinp >= 0.6 ? 0.85 : 0.35}

xd1 p1b s1 vdd 0 sg13g2_inv_1
xd2 p1 p1b vdd 0 sg13g2_inv_1
xd3 p1eb s1e vdd 0 sg13g2_inv_1
xd4 p1e p1eb vdd 0 sg13g2_inv_1
xd5 p2b s2 vdd 0 sg13g2_inv_1
xd6 p2 p2b vdd 0 sg13g2_inv_1
xd7 p2eb s2e vdd 0 sg13g2_inv_1
xd8 p2e p2eb vdd 0 sg13g2_inv_1

* INPUT SOURCE
vinp inp_source 0 dc {vinp}
vinn inn_source 0 dc {vinn}
rinp inp_source inp 1k
rinn inn_source inn 1k

* REFERENCES
vrefp refp_source 0 dc {refp_side}
vrefn refn_source 0 dc {refn_side}
rrefp refp_source refp 100
rrefn refn_source refn 100

* SWITCHES
xsp inp botp p1 p1b vdd 0 tgate w={w_input} l=0.13u
xsn inn botn p1 p1b vdd 0 tgate w={w_input} l=0.13u
xtp topp vcm p1e p1eb vdd 0 tgate w={w_top} l=0.13u
xtn topn vcm p1e p1eb vdd 0 tgate w={w_top} l=0.13u
xrp refp botp p2 p2b vdd 0 tgate w={w_reference} l=0.13u
xrn refn botn p2 p2b vdd 0 tgate w={w_reference} l=0.13u
xop topp vcm p2e p2eb vdd 0 tgate w={w_top} l=0.13u
xon topn vcm p2e p2eb vdd 0 tgate w={w_top} l=0.13u

* CS1, 8 UNITS A SIDE
xcp1 topp botp cap_cmim w=9.075u l=9.075u
xcp2 topp botp cap_cmim w=9.075u l=9.075u
xcp3 topp botp cap_cmim w=9.075u l=9.075u
xcp4 topp botp cap_cmim w=9.075u l=9.075u
xcp5 topp botp cap_cmim w=9.075u l=9.075u
xcp6 topp botp cap_cmim w=9.075u l=9.075u
xcp7 topp botp cap_cmim w=9.075u l=9.075u
xcp8 topp botp cap_cmim w=9.075u l=9.075u
xcn1 topn botn cap_cmim w=9.075u l=9.075u
xcn2 topn botn cap_cmim w=9.075u l=9.075u
xcn3 topn botn cap_cmim w=9.075u l=9.075u
xcn4 topn botn cap_cmim w=9.075u l=9.075u
xcn5 topn botn cap_cmim w=9.075u l=9.075u
xcn6 topn botn cap_cmim w=9.075u l=9.075u
xcn7 topn botn cap_cmim w=9.075u l=9.075u
xcn8 topn botn cap_cmim w=9.075u l=9.075u

* ROUTE ESTIMATE
cwbp botp 0 5f
cwbn botn 0 5f
cwtp topp 0 5f
cwtn topn 0 5f
cwp1 p1 0 3f
cwp1b p1b 0 3f
cwp1e p1e 0 3f
cwp1eb p1eb 0 3f
cwp2 p2 0 3f
cwp2b p2b 0 3f
cwp2e p2e 0 3f
cwp2eb p2eb 0 3f
.ends

* INPUT LEVELS
* The positive side steps over the range, and the negative side mirrors it about vcm.
x1 s1 s1e s2 s2e vdd vcm sampler vinp=0.35
x2 s1 s1e s2 s2e vdd vcm sampler vinp=0.45
x3 s1 s1e s2 s2e vdd vcm sampler vinp=0.5
x4 s1 s1e s2 s2e vdd vcm sampler vinp=0.525
x5 s1 s1e s2 s2e vdd vcm sampler vinp=0.55
x6 s1 s1e s2 s2e vdd vcm sampler vinp=0.6
x7 s1 s1e s2 s2e vdd vcm sampler vinp=0.7
x8 s1 s1e s2 s2e vdd vcm sampler vinp=0.85

.options method=gear reltol=1e-5 vntol=1e-8

* SAMPLED VOLTAGE
* Read in the second phi1, after the top-plate switch has opened and before the
* bottom-plate switch starts to open. The top-plate charge is frozen from then on,
* so this is the charge that phi2 transfers. Read later, with both plates floating,
* the bottom switch's injection would split over the plate parasitics and show up
* as a false gain error of about 0.2%. The time below is 1 ns before the second
* phi1's bottom-plate source starts to fall.
.control
tran 0.2n 5.87u 0 2n
meas tran botp1 find v(x1.botp) at=5.83625u
meas tran topp1 find v(x1.topp) at=5.83625u
meas tran botn1 find v(x1.botn) at=5.83625u
meas tran topn1 find v(x1.topn) at=5.83625u
meas tran botp2 find v(x2.botp) at=5.83625u
meas tran topp2 find v(x2.topp) at=5.83625u
meas tran botn2 find v(x2.botn) at=5.83625u
meas tran topn2 find v(x2.topn) at=5.83625u
meas tran botp3 find v(x3.botp) at=5.83625u
meas tran topp3 find v(x3.topp) at=5.83625u
meas tran botn3 find v(x3.botn) at=5.83625u
meas tran topn3 find v(x3.topn) at=5.83625u
meas tran botp4 find v(x4.botp) at=5.83625u
meas tran topp4 find v(x4.topp) at=5.83625u
meas tran botn4 find v(x4.botn) at=5.83625u
meas tran topn4 find v(x4.topn) at=5.83625u
meas tran botp5 find v(x5.botp) at=5.83625u
meas tran topp5 find v(x5.topp) at=5.83625u
meas tran botn5 find v(x5.botn) at=5.83625u
meas tran topn5 find v(x5.topn) at=5.83625u
meas tran botp6 find v(x6.botp) at=5.83625u
meas tran topp6 find v(x6.topp) at=5.83625u
meas tran botn6 find v(x6.botn) at=5.83625u
meas tran topn6 find v(x6.topn) at=5.83625u
meas tran botp7 find v(x7.botp) at=5.83625u
meas tran topp7 find v(x7.topp) at=5.83625u
meas tran botn7 find v(x7.botn) at=5.83625u
meas tran topn7 find v(x7.topn) at=5.83625u
meas tran botp8 find v(x8.botp) at=5.83625u
meas tran topp8 find v(x8.topp) at=5.83625u
meas tran botn8 find v(x8.botn) at=5.83625u
meas tran topn8 find v(x8.topn) at=5.83625u
let sampled = vector(8)
let sampled[0] = botp1 - topp1 - botn1 + topn1
let sampled[1] = botp2 - topp2 - botn2 + topn2
let sampled[2] = botp3 - topp3 - botn3 + topn3
let sampled[3] = botp4 - topp4 - botn4 + topn4
let sampled[4] = botp5 - topp5 - botn5 + topn5
let sampled[5] = botp6 - topp6 - botn6 + topn6
let sampled[6] = botp7 - topp7 - botn7 + topn7
let sampled[7] = botp8 - topp8 - botn8 + topn8
let levels = vector(8)
let levels[0] = 0.35
let levels[1] = 0.45
let levels[2] = 0.5
let levels[3] = 0.525
let levels[4] = 0.55
let levels[5] = 0.6
let levels[6] = 0.7
let levels[7] = 0.85
let applied = 2 * levels - 1.2
let error = abs(sampled - applied) * 1e6
print levels applied sampled error
let worst = vecmax(error)
echo "settle_error_uv = $&worst"
.endc

.end
