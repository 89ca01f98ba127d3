* restref core

.include restref_arrays.sp

.subckt restref_core vdd vss pg fasth fastl

* P1, P2 mirror
* 2400 um2 each for 1.3 mV of Vref sigma; four 10 um devices in series because the hv model stops at L = 10 um
xp1a g1 pg p1a vdd sg13_hv_pmos w=60u l=10u ng=6
xp1b p1a pg p1b vdd sg13_hv_pmos w=60u l=10u ng=6
xp1c p1b pg p1c vdd sg13_hv_pmos w=60u l=10u ng=6
xp1d p1c pg vdd vdd sg13_hv_pmos w=60u l=10u ng=6
xp2a pg pg p2a vdd sg13_hv_pmos w=60u l=10u ng=6
xp2b p2a pg p2b vdd sg13_hv_pmos w=60u l=10u ng=6
xp2c p2b pg p2c vdd sg13_hv_pmos w=60u l=10u ng=6
xp2d p2c pg vdd vdd sg13_hv_pmos w=60u l=10u ng=6

* N1, N2 hold Q2 at VCB = 0
* equal size and current, so VGS cancels and Q2 sees no avalanche or Early effect at 3.3 V
xn1 g1 g1 c1 vss sg13_hv_nmos w=4u l=4u
xn2 pg g1 x vss sg13_hv_nmos w=4u l=4u

* Q1, Q2 at 1:8
xq1 c1 vss vss restref_q1
xq2 x c1 e2 vss restref_q2

* collector junction balance on C1
* 168 dummies give C1 the 192 collector junctions that Q2 puts on X
xdc1 c1 vss restref_c1_dummy

* ML, four stack units in parallel
* 520 um a unit carries 25 pA at 54 mV (tt, 27 C), so ML sets I = 100 pA
xml e2 vss restref_ml

* ML bank, 32 units
xsml e2 fasth mlb vss sg13_hv_nmos w=10u l=0.45u ng=2
xmlb mlb vss restref_ml_bank

* Q1 bank, switched as a diode
* the switch carries 8/9 of the C1 current, so it is sized for well under 1 kOhm at 1.6 V
xsq1 c1 fasth qb1 vss sg13_hv_nmos w=4u l=0.45u
xq1b qb1 vss vss restref_q1_bank
xdc1b qb1 vss restref_c1_dummy_bank

* Q2 bank, collectors and bases switched
* the base is pulled to VSS in sleep, because a bank left on C1 would take base current and steal from Q1
xsq2c x fasth xb vss sg13_hv_nmos w=4u l=0.45u
xsq2b c1 fasth bb vss sg13_hv_nmos w=1u l=0.45u
xsq2p bb fastl vss vss sg13_hv_nmos w=1u l=0.45u
xq2b xb bb e2 vss restref_q2_bank

.ends restref_core
