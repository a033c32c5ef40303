dc: ones density over 256 clocks after ready
.include harness.spice
.include sequencer_cosim.spice

.param vin=0
.param t_enable=2u

vinp inp_src 0 {0.6+vin/2}
vinn inn_src 0 {0.6-vin/2}
ven enable_src 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
vrst rst_n_src 0 {vdd}

.include rest_state.spice
.control
save v(bit_out) v(ready) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.s1p) v(xdut.s1n) v(xdut.xota1.tail) v(xdut.p1) v(xdut.xcmp.outp) v(xdut.xcmp.outn) v(xdut.q)
tran 10n 1170u 0 100n
wrdata bit.txt v(bit_out) v(ready)
set wr_singlescale
set wr_vecnames
wrdata decide.txt v(xdut.p1) v(xdut.o2p) v(xdut.o2n) v(xdut.xcmp.outp) v(xdut.xcmp.outn) v(xdut.q) v(ready)
unset wr_singlescale
unset wr_vecnames

* well junction and swings, from enable to the end
let well_p = v(xdut.xota1.tail)-v(xdut.s1p)
let well_n = v(xdut.xota1.tail)-v(xdut.s1n)
let diff1 = abs(v(xdut.o1p)-v(xdut.o1n))
let diff2 = abs(v(xdut.o2p)-v(xdut.o2n))
meas tran well_p_max max well_p from=2u to=1170u
meas tran well_n_max max well_n from=2u to=1170u
meas tran t_ready when v(ready)=0.6 rise=1
meas tran swing1 max diff1 from=$&t_ready to=1170u
meas tran swing2 max diff2 from=$&t_ready to=1170u
let well_forward = well_p_max
if well_n_max > well_p_max
  let well_forward = well_n_max
end
echo "well_forward_v = $&well_forward"
echo "swing1_v = $&swing1"
echo "swing2_v = $&swing2"
rusage all
.endc
.end
