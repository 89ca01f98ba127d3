* restref startup: FAST-mode power-up
.include ../spice/restref.sp
.option gmin=1e-18 abstol=1e-17 chgtol=1e-18 reltol=1e-4 method=gear

* supply ramp with FAST driven high along it
vdd vdd 0 pwl(0 0 10u {vdd})
vfast fin 0 pwl(0 0 10u {vdd})
rfast fin fast 10k

xdut vdd 0 fast vref restref
xload 0 vref 0 0 sg13_hv_nmos w=10u l=2.2u

.tran 0.1m 60m
.control
save v(vref) v(xdut.xcore.e2) v(xdut.xcore.mlb)
save v(xdut.xstack.s0) v(xdut.xstack.s1) v(xdut.xstack.s2) v(xdut.xstack.s3) v(xdut.xstack.s4) v(xdut.xstack.s5)
save v(xdut.xstack.s6) v(xdut.xstack.s7) v(xdut.xstack.s8) v(xdut.xstack.s9) v(xdut.xstack.s10) v(xdut.xstack.s11)
save v(xdut.xstack.b1) v(xdut.xstack.b2) v(xdut.xstack.b3) v(xdut.xstack.b4) v(xdut.xstack.b5) v(xdut.xstack.b6)
save v(xdut.xstack.b7) v(xdut.xstack.b8) v(xdut.xstack.b9) v(xdut.xstack.b10) v(xdut.xstack.b11) v(xdut.xstack.b12)
run
write startup.raw
.endc
.end
