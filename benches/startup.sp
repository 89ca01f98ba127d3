* restref startup: FAST-mode power-up
.include ../spice/restref.sp
* Settled, FAST VREF still wanders 0.08 mV at typical and 0.13 mV at slow_cold over the last third.
.option gmin=1e-18 abstol=1e-17 chgtol=1e-17 reltol=1e-4 method=gear rshunt=1e16

* supply ramp with FAST driven high along it
vdd vdd 0 pwl(0 0 10u {vdd})
vfast fin 0 pwl(0 0 10u {vdd})
rfast fin fast 10k

xdut vdd 0 fast vref restref
xload 0 vref 0 0 sg13_hv_nmos w=10u l=2.2u

* run length from the oxide corner
.include "$ROOT/benches/run_length.inc"
* At slow_cold VREF still rose 2.5 mV between 200 and 280 ms once G1 and S10 carried their wire loads, and with
* Q3's bank of five it held at 0.9465 V from 150 to 400 ms and then rose 2.3 mV by 480 ms, so the run is twice the
* 60 ms that had sufficed before.
.param tstop = {120m * scale}

* a 10 us first step, since a longer one stalls the first timepoint at 70 C
* a maximum step of a thousandth of the run, and never above 10 us
* A settled FAST VREF wanders with the step, because the output stack passes on every step's error.
* At slow_cold it moved 1.4 mV over 60 ms with the timestep control's own steps of about 150 us, and
* 0.14 mV with 10 us.
.tran 10u {tstop} 0 {min(tstop / 1000, 10u)}
.control
save v(vref) v(xdut.xcore.e2) v(xdut.xcore.mlb)
save v(xdut.xcore.xstack.s0) v(xdut.xcore.xstack.s1) v(xdut.xcore.xstack.s2) v(xdut.xcore.xstack.s3) v(xdut.xcore.xstack.s4) v(xdut.xcore.xstack.s5)
save v(xdut.xcore.xstack.s6) v(xdut.xcore.xstack.s7) v(xdut.xcore.xstack.s8) v(xdut.xcore.xstack.s9) v(xdut.xcore.s10) v(xdut.xcore.xstack.s11)
save v(xdut.xcore.xstack.b1) v(xdut.xcore.xstack.b2) v(xdut.xcore.xstack.b3) v(xdut.xcore.xstack.b4) v(xdut.xcore.xstack.b5) v(xdut.xcore.xstack.b6)
save v(xdut.xcore.xstack.b7) v(xdut.xcore.xstack.b8) v(xdut.xcore.xstack.b9) v(xdut.xcore.xstack.b10) v(xdut.xcore.xstack.b11) v(xdut.xcore.xstack.b12)
save @n.xdut.xstartup.xpull.nsg13_hv_nmos[ids] i(vdd)
run
write startup.raw
.endc
.end
