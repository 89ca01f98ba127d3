* restref start-up

.subckt restref_startup vdd vss pg g1 vref

* power-up kick onto SU
* 64 um2 of gate couples the VDD ramp onto SU, ten times its load
xkick vdd su vdd vdd sg13_hv_pmos w=8u l=8u

* re-arm leakage
* an off hv PMOS lifts SU with femtoamperes, so a lost reference restarts without a thin-oxide device across VDD
xrearm su vdd vdd vdd sg13_hv_pmos w=0.5u l=1u

* kill from VREF
xkill su vref vss vss sg13_hv_nmos w=1u l=1u

* injector into G1
* A follower from VDD lifts G1 and so the core's own Q2 pulls PG down. Pulling PG directly drove the
* mirrors to microamperes and VREF to VDD, and the 27 pF on PG then took tens of milliseconds to recover.
xinject vdd su g1 vss sg13_hv_nmos w=0.3u l=10u

.ends restref_startup
