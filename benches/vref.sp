* restref vref: sleep-mode power-up
.include ../spice/restref.sp
* power up coarse, settle tight
* The power-up runs at chgtol = 1e-16 and the last 40 % at the project's 1e-17, so the third that the post
* judges comes from tight options alone, where VREF still wanders 0.2 to 0.3 mV. Against an all-tight run the
* vref bench moved by under 0.1 mV and 2 ms of settling at every corner, for 40 to 60 % of the time.
.option gmin=1e-18 abstol=1e-17 chgtol=1e-16 reltol=1e-4 method=gear rshunt=1e16

* run length from the oxide corner
.include "$ROOT/benches/run_length.inc"
* 120 ms is thirteen times the slowest sleep pole at typical (9 ms), so the last third is settled
.param tstop = {120m * scale}
.param ttight = {0.6 * tstop}
.csparam ttight = {ttight}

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
stop when time > $&ttight
run
delete all
option chgtol=1e-17
resume
write vref.raw
.endc
.end
