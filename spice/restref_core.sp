* restref core

.include restref_arrays.sp
.include restref_stack.sp

.subckt restref_core vdd vss pg g1 vref fasth fastl

* P1, P2 mirror
* 2400 um2 each for 1.3 mV of Vref sigma; four 10 um devices in series because the hv model stops at L = 10 um
xp1a p1x pg p1a vdd sg13_hv_pmos w=60u l=10u ng=6
xp1b p1a pg p1b vdd sg13_hv_pmos w=60u l=10u ng=6
xp1c p1b pg p1c vdd sg13_hv_pmos w=60u l=10u ng=6
xp1d p1c pg vdd vdd sg13_hv_pmos w=60u l=10u ng=6

* P1 cascode
* Gated from S10, two stack units below VREF, it holds P1's drain at S10 plus a VSG, so P1's lowest device no
* longer has the supply across drain and gate: that device's drain leakage into G1 was 59 pA at fast_hot and
* 3.3 V, and 2.3 pA at typical and 70 C. Its lowest device keeps 0.15 V in FAST at fast_hot and 1.6 V; a gate on
* VREF itself left it 0.08 V, which cut VREF by 10 mV there. 1/1 um keeps its gate charge small at power-up:
* with 16 um the supply ramp coupled VREF to 0.5 V, the kill fired before the core ran, and with 4 um VREF was
* still at 0.31 V 60 ms after a power-up at fast_hot and 3.3 V.
xc1 g1 s10 p1x vdd sg13_hv_pmos w=1u l=1u
xp2a pg pg p2a vdd sg13_hv_pmos w=60u l=10u ng=6
xp2b p2a pg p2b vdd sg13_hv_pmos w=60u l=10u ng=6
xp2c p2b pg p2c vdd sg13_hv_pmos w=60u l=10u ng=6
xp2d p2c pg vdd vdd sg13_hv_pmos w=60u l=10u ng=6

* N1, N2 hold Q2 at VCB = 0
* equal size and current, so VGS cancels and Q2 sees no avalanche or Early effect at 3.3 V
xn1 g1 g1 c1 vss sg13_hv_nmos w=4u l=4u
xn2 pg g1 x vss sg13_hv_nmos w=4u l=4u

* Q1, Q2 at 1:8, bases crossed
* Half the units of each array take their base from C1 and half from X, so P1 and P2 each feed half of every
* base current and Q1 and Q2 run at equal collector currents whatever the beta. A diode Q1 would leave Q1 short by
* both base currents, 5 % at typical and 11 % at slow_cold. X and C1 sit within an offset of N1 and N2, which
* moves both arrays' bases alike and so leaves delta VBE alone to first order.
xq1 c1 x vss vss restref_q1
xq2 x c1 e2 vss restref_q2

* collector junction balance on C1
* 168 dummies give C1 the 192 collector junctions that Q2 puts on X; m= is fine here, since their spread carries nothing
xdc1 c1 c1 c1 vss npn13G2 Nx=1 selft=0 m=168

* ML, twelve stack units
* 520 um a unit carries 15 pA at 54 mV (tt, 27 C, pre_layout=0), so ML sets I = 180 pA
* Three times the current of four units cuts the PG pole and the base-current error threefold for 0.45 nW.
* pre_layout=0 gives the overlap that the extraction gives, so schematic and layout carry the same current
xml1 vss e2 vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xml2 vss e2 vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xml3 vss e2 vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xml4 vss e2 vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xml5 vss e2 vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xml6 vss e2 vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xml7 vss e2 vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xml8 vss e2 vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xml9 vss e2 vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xml10 vss e2 vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xml11 vss e2 vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xml12 vss e2 vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0

* ML bank, 96 units
* 5/10 um passes the FAST current of fast_hot within 20 uV and leaks under 0.1 % of I at 70 C when off
xsml e2 fasth mlb vss sg13_hv_nmos w=5u l=10u
xmlb vss mlb vss vss sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=96

* Q1 bank, bases crossed as in Q1
* the collector switch carries 8/9 of the C1 current; the bases come from BB and BX, which carry base current
* only, so the switch's drop moves the bank's VCB and not its VBE
xsq1 c1 fasth qb1 vss sg13_hv_nmos w=10u l=10u
xq1b qb1 bb vss vss npn13G2 Nx=8 selft=0 m=12
xq1bx qb1 bx vss vss npn13G2 Nx=8 selft=0 m=12
xdc1b qb1 qb1 qb1 vss npn13G2 Nx=8 selft=0 m=168

* Q2 bank, collectors, bases and emitters switched, bases crossed as in Q2
* A drop on the collector and base switches only moves the bank's VCB or its base current, so they are long and narrow
* to keep their off leakage out of X and C1. BB and BX, the bases switched from C1 and X, are pulled to VSS in sleep,
* because a bank left on them would take base current. The emitters leave E2 in sleep, because E2's delta VBE
* reverse-biases them and they then take picoamperes from ML at 70 C.
xsq2c x fasth xb vss sg13_hv_nmos w=1u l=10u
xsq2b c1 fasth bb vss sg13_hv_nmos w=1u l=10u
xsq2p bb fastl vss vss sg13_hv_nmos w=1u l=0.45u
xsq2x x fasth bx vss sg13_hv_nmos w=1u l=10u
xsqxp bx fastl vss vss sg13_hv_nmos w=1u l=0.45u
xsq2e e2 fasth e2b vss sg13_hv_nmos w=5u l=10u
xq2b xb bb e2b vss npn13G2 Nx=8 selft=0 m=96
xq2bx xb bx e2b vss npn13G2 Nx=8 selft=0 m=96

* output stack
xstack vdd vss pg vref fasth fastl s10 restref_stack

.ends restref_core
