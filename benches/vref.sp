* restref vref: sleep-mode power-up
.include ../spice/restref.sp
.option gmin=1e-18 abstol=1e-17 chgtol=1e-17 reltol=1e-4 method=gear rshunt=1e16

* run length from the corner's unit time constant
* slow_cold, the one corner at 1.6 V, settles about six times slower than the others
.param scale = {vdd < 1.7 ? 6 : 1}
.param tstop = {220m * scale}

* supply ramp, FAST held low
vdd vdd 0 pwl(0 0 10u {vdd})
vfast fin 0 0
rfast fin fast 10k

xdut vdd 0 fast vref restref
xload 0 vref 0 0 sg13_hv_nmos w=10u l=2.2u

* a 10 us first step, since a longer one stalls the first timepoint at 70 C
.tran 10u {tstop} 0 {tstop / 150}
.control
save v(vref) i(vdd)
save @n.xdut.xstartup.xpull.nsg13_hv_nmos[ids]
run
write vref.raw
.endc
.end
