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

* reference current from G1
* G1 sits a VGS and a VBE above VSS, under 1.3 V at every corner, so the thin-oxide unit never sees more than
* G1 less a VGS.
* A tunnelling unit like ML, it follows the core's current over the corners (about 5 pA at typical, 1 pA at slow_cold).
* long, so that with SU low it leaks femtoamperes out of G1
xen g1 su u vss sg13_hv_nmos w=0.3u l=10u
* a thirteenth of a stack unit's area
xref q u q q sg13_lv_pmos w=40u l=0.13u ng=4 pre_layout=0
* narrowest long device, so that the short pull copies it about 500 times
xq q q vss vss sg13_hv_nmos w=0.15u l=10u

* mirror current detector
* D rises once the detector's copy of the mirror current passes the reference, about half the final current.
* 50 um2 adds under 1 % to the mirror gate on PG
xdet d pg vdd vdd sg13_hv_pmos w=5u l=10u
* equal to the reference diode, so D sinks the reference current
xsink d q vss vss sg13_hv_nmos w=0.15u l=10u

* pull on PG
* About 500 times the reference carries PG down at ten times the core's own pull at typical and thirty times at
* slow_cold. It stops as D rises, so PG is left above its operating point and the core finishes from below.
* 0.25 um2 keeps the charge that D must swing small, so the stop follows PG within a fraction of a millisecond
xstop pg d p vdd sg13_hv_pmos w=0.5u l=0.5u
* 7.2 um2 keeps the charge on Q within what the reference supplies in a few milliseconds
xpull p q vss vss sg13_hv_nmos w=3.6u l=2u

.ends restref_startup
