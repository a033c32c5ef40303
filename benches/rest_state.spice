* Summing nodes and outputs float in power-down, so the operating point starts them at vcm.
.ic v(xdut.s1p)=0.6 v(xdut.s1n)=0.6 v(xdut.s2p)=0.6 v(xdut.s2n)=0.6
.ic v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6
