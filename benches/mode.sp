* restref mode: sleep, then FAST
.include ../spice/restref.sp
.option gmin=1e-18 abstol=1e-17 chgtol=1e-18 reltol=1e-4 method=gear

* supply ramp, FAST edge of 10 ns through 10 kOhm at 120 ms
vdd vdd 0 pwl(0 0 10u {vdd})
vfast fin 0 pwl(0 0 120m 0 120.00001m {vdd})
rfast fin fast 10k

xdut vdd 0 fast vref restref
xload 0 vref 0 0 sg13_hv_nmos w=10u l=2.2u

.tran 1m 200m
.control
save v(vref)
save @q.xdut.xcore.xq1.xq1.qnpn13g2[ic] @q.xdut.xcore.xq1.xq1.qnpn13g2[ib]
save @q.xdut.xcore.xq2.xq1.qnpn13g2[ic] @q.xdut.xcore.xq2.xq1.qnpn13g2[ib]
save @q.xdut.xcore.xq1b.xq1.qnpn13g2[ic] @q.xdut.xcore.xq1b.xq1.qnpn13g2[ib]
save @q.xdut.xcore.xq2b.xq1.qnpn13g2[ic] @q.xdut.xcore.xq2b.xq1.qnpn13g2[ib]
run
write mode.raw
.endc
.end
