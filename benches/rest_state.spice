* Summing nodes and outputs float in power-down, so the operating point starts them at vcm.
.ic v(xdut.s1p)=0.6 v(xdut.s1n)=0.6 v(xdut.s2p)=0.6 v(xdut.s2n)=0.6
.ic v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6

* The OTAs' first-stage and Miller nodes float as well, and with mismatch sample 5 the operating
* point failed (gmin and source stepping). A 1e11 Ohm shunt on every node, 10 pA at 1 V against
* bias currents of 300 nA and more, lets it solve. On a 5 pF summing node it leaks under 1e-5 of
* the integrator's state a clock, and it adds about 2 nA to the supply current in power-down.
.option rshunt=1e11
