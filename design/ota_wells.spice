* floating n-wells of the ota input pair
.subckt ota_wells inp inn vss
* Four drawn wells of 40 um x 20 um, two on each input, with the area, sidewall and leakage
* figures of the kit's n-well diode.
dwp1 vss inp dwell area=800p pj=120u
dwp2 vss inp dwell area=800p pj=120u
dwn1 vss inn dwell area=800p pj=120u
dwn2 vss inn dwell area=800p pj=120u

* The junction capacitance is a linear capacitor at the wells' bias, because ngspice counts a
* diode's charging current in its convergence test: at the short steps after a clock edge that
* test cannot pass, and the run stopped with 'timestep too small'. Two wells of 56.1 fF area
* and 56.5 fF sidewall capacitance at zero bias give 169 fF at 0.6 V reverse. The wells are
* the summing nodes and stay near vcm, and the capacitance moves by about 0.3 % for 10 mV.
cwp inp vss 169f
cwn inn vss 169f
.model dwell d is=4.05e-6 jsw=1.73e-11 n=1.01 xti=2.11 bv=13.5 ibv=1e-9 tnom=27
.ends ota_wells
