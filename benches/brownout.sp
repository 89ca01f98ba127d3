* restref brownout: sleep restart after a supply dip
.include ../spice/restref.sp
* Settled, VREF still wanders 0.2 to 0.3 mV at these tolerances, and a looser chgtol widens that.
.option gmin=1e-18 abstol=1e-17 chgtol=1e-17 reltol=1e-4 method=gear rshunt=1e16

* run length from the oxide corner, which scales every branch current and so every time constant
* The kit's overlap oxide factor is 1.04 at ss and 0.96 at ff; ss runs six times and ff half as long as tt.
.param oxide = {sg13g2_lv_pmos_toxovo}
.param scale = {oxide > 1 ? pwr(6, (oxide - 1) / 0.04) : pwr(0.5, (1 - oxide) / 0.04)}
.param tdip = {120m * scale}
.param tstop = {2 * tdip}

* supply ramp, 100 us dip to 0.5 V, FAST held low
vdd vdd 0 pwl(0 0 10u {vdd} {tdip} {vdd} {tdip + 10u} 0.5 {tdip + 100u} 0.5 {tdip + 110u} {vdd})
vfast fin 0 0
rfast fin fast 10k

xdut vdd 0 fast vref restref
xload 0 vref 0 0 sg13_hv_nmos w=10u l=2.2u

.tran 10u {tstop} 0 {tstop / 300}
.control
save v(vref) v(vdd)
run
write brownout.raw
.endc
.end
