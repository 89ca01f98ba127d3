* restref mode buffer

.subckt restref_modebuf vdd vss fast fasth fastl

* FAST to FASTL
xn1 fastl fast vss vss sg13_hv_nmos w=0.5u l=0.45u
xp1 fastl fast vdd vdd sg13_hv_pmos w=1u l=0.4u

* FASTL to FASTH
xn2 fasth fastl vss vss sg13_hv_nmos w=0.5u l=0.45u
xp2 fasth fastl vdd vdd sg13_hv_pmos w=1u l=0.4u

.ends restref_modebuf
