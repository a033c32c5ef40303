* floating n-wells of the ota input pair
.subckt ota_wells inp inn vss
* Four drawn wells of 40 um x 20 um, two on each input, with the area, sidewall and leakage
* figures of the kit's n-well diode.
dwp1 vss inp dwell area=800p pj=120u
dwp2 vss inp dwell area=800p pj=120u
dwn1 vss inn dwell area=800p pj=120u
dwn2 vss inn dwell area=800p pj=120u
.model dwell d is=4.05e-6 jsw=1.73e-11 n=1.01 xti=2.11 cj=7.01e-5 mj=0.387 vj=0.336
+ cjsw=4.71e-10 mjsw=0.284 vjsw=0.637 bv=13.5 ibv=1e-9 tnom=27
.ends ota_wells
