* restref mode: FAST, then sleep, then FAST again
.include ../spice/restref.sp
* Settled, VREF still wanders 0.2 to 0.3 mV in sleep and up to 1.3 mV in FAST at these tolerances.
.option gmin=1e-18 abstol=1e-17 chgtol=1e-17 reltol=1e-4 method=gear rshunt=1e16

* run length from the oxide corner, which scales every branch current and so every time constant
* The kit's overlap oxide factor is 1.04 at ss and 0.96 at ff; ss runs six times and ff half as long as tt.
.param oxide = {sg13g2_lv_pmos_toxovo}
.param scale = {oxide > 1 ? pwr(6, (oxide - 1) / 0.04) : pwr(0.5, (1 - oxide) / 0.04)}
.param tsleep = {50m * scale}
* The sleep part is 200 ms, about four times the 45 ms in which VREF comes back within 1 % at typical, because the
* off banks' gates then still discharge into the stack for tens of milliseconds.
.param tfast = {tsleep + 200m * scale}
.param tstop = {tfast + 60m * scale}

* supply ramp with FAST high, FAST edges of 10 ns through 10 kOhm
vdd vdd 0 pwl(0 0 10u {vdd})
vfast fin 0 pwl(0 0 10u {vdd} {tsleep} {vdd} {tsleep + 10n} 0 {tfast} 0 {tfast + 10n} {vdd})
rfast fin fast 10k

xdut vdd 0 fast vref restref
xload 0 vref 0 0 sg13_hv_nmos w=10u l=2.2u

* a maximum step of a thousandth of the run
* With a four-hundredth, the settled FAST VREF at typical jumped 1.1 mV where the step grew to 1 ms.
.tran 10u {tstop} 0 {tstop / 1000}
.control
save v(vref) v(fast)
save @q.xdut.xcore.xq1.xq1.qnpn13g2[ic] @q.xdut.xcore.xq2.xq1.qnpn13g2[ic]
save @q.xdut.xcore.xq1b.qnpn13g2[ic] @q.xdut.xcore.xq2b.qnpn13g2[ic]
save @n.xdut.xcore.xml1.nsg13_lv_pmos[ige] @n.xdut.xcore.xstack.xu6.nsg13_lv_pmos[ige]
run
write mode.raw
.endc
.end
