* restref start-up

.subckt restref_startup vdd vss pg vref

* power-up kick onto SU
* 64 um2 of gate couples the VDD ramp onto SU, ten times its load
xkick vdd su vdd vdd sg13_hv_pmos w=8u l=8u

* re-arm leakage
* an off hv PMOS lifts SU with femtoamperes, so a lost reference restarts without a thin-oxide device across VDD
xrearm su vdd vdd vdd sg13_hv_pmos w=0.5u l=1u

* kill from VREF
xkill su vref vss vss sg13_hv_nmos w=1u l=1u

* injector on PG
* 20 um long in two devices, to limit the kick current and keep the stack from overshooting
xinject pg su inject vss sg13_hv_nmos w=0.3u l=10u
xinject2 inject su vss vss sg13_hv_nmos w=0.3u l=10u

.ends restref_startup
