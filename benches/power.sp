* restref power: sleep supply power
.include ../spice/restref.sp
* Settled, VREF still wanders 0.2 to 0.3 mV at these tolerances, and a looser chgtol widens that.
.option gmin=1e-18 abstol=1e-17 chgtol=1e-17 reltol=1e-4 method=gear rshunt=1e16

* supply ramp, FAST held low
vdd vdd 0 pwl(0 0 10u {vdd})
vfast fin 0 0
rfast fin fast 10k

xdut vdd 0 fast vref restref
xload 0 vref 0 0 sg13_hv_nmos w=10u l=2.2u

.tran 10u 220m 0 1m
.control
save v(vref) i(vdd) v(vdd)
run
write power.raw
.endc
.end
