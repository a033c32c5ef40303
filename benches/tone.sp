tone: SNDR of a -6 dBFS tone over 2048 clocks after ready
.include harness.spice
.include sequencer_cosim.spice

* Three cycles in 2048 samples, so the tone is coherent with the record.
.param frequency=375
.param amplitude=0.125
.param t_enable=2u

vinp inp_src 0 sin(0.6 {amplitude} {frequency})
vinn inn_src 0 sin(0.6 {-amplitude} {frequency})
ven enable_src 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
vrst rst_n_src 0 {vdd}

.include rest_state.spice

.control
save v(bit_out) v(ready) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.p1) v(xdut.xcmp.outp) v(xdut.xcmp.outn) v(xdut.q)
tran 10n 8.16m 0 100n
wrdata bit.txt v(bit_out) v(ready)
set wr_singlescale
set wr_vecnames
wrdata decide.txt v(xdut.p1) v(xdut.o2p) v(xdut.o2n) v(xdut.xcmp.outp) v(xdut.xcmp.outn) v(xdut.q) v(ready)
unset wr_singlescale
unset wr_vecnames

* integrator swings while converting
let diff1 = abs(v(xdut.o1p)-v(xdut.o1n))
let diff2 = abs(v(xdut.o2p)-v(xdut.o2n))
meas tran t_ready when v(ready)=0.6 rise=1
meas tran swing1 max diff1 from=$&t_ready to=8.16m
meas tran swing2 max diff2 from=$&t_ready to=8.16m
echo "swing1_v = $&swing1"
echo "swing2_v = $&swing2"
rusage all
.endc
.end
