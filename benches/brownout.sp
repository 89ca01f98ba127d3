* restref brownout: sleep restart after a supply dip
.include ../spice/restref.sp
.option gmin=1e-18 abstol=1e-17 chgtol=1e-18 reltol=1e-4 method=gear

* supply ramp, 100 us dip to 0.5 V at 120 ms, FAST held low
vdd vdd 0 pwl(0 0 10u {vdd} 120m {vdd} 120.01m 0.5 120.1m 0.5 120.11m {vdd})
vfast fin 0 0
rfast fin fast 10k

xdut vdd 0 fast vref restref
xload 0 vref 0 0 sg13_hv_nmos w=10u l=2.2u

.tran 1m 300m
.control
save v(vref)
run
write brownout.raw
.endc
.end
