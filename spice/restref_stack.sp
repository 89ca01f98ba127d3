* restref output stack

.subckt restref_stack vdd vss pg vref fasth fastl s10

* P3 at a twelfth of P2
* 8.75/70 um, seven 10 um devices in series, keeps P3's 600 um2 and so its share of the spread
xp3a p3x pg p3a vdd sg13_hv_pmos w=8.75u l=10u ng=1
xp3b p3a pg p3b vdd sg13_hv_pmos w=8.75u l=10u ng=1
xp3c p3b pg p3c vdd sg13_hv_pmos w=8.75u l=10u ng=1
xp3d p3c pg p3d vdd sg13_hv_pmos w=8.75u l=10u ng=1
xp3e p3d pg p3e vdd sg13_hv_pmos w=8.75u l=10u ng=1
xp3f p3e pg p3f vdd sg13_hv_pmos w=8.75u l=10u ng=1
xp3g p3f pg vdd vdd sg13_hv_pmos w=8.75u l=10u ng=1

* P3 cascode, a diode from VREF
* P3's drain sits at VREF plus a VSG, level with PG as P1's and P2's drains are, so its lowest device has no
* drain-gate voltage: with its drain on VREF, its leakage into VREF was about 0.3 pA at typical and 70 C, 1.2 % of
* the stack's current. Gated from S10 as P1's cascode is, it raised the sleep VREF at typical and 70 C by 0.9 mV;
* as a diode it leaves P3's lowest device 0.11 V in FAST at fast_hot and 1.6 V, which costs 1.8 mV of VREF there.
* 1/1 um for the same reason as P1's cascode.
xc3 vref vref p3x vdd sg13_hv_pmos w=1u l=1u

* twelve stack units at ML's density
* each drops exactly the core's delta VBE, whatever the tunnelling law, because its current and width are both a twelfth of ML's
xu1 s0 s1 s0 s0 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xu2 s1 s2 s1 s1 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xu3 s2 s3 s2 s2 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xu4 s3 s4 s3 s3 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xu5 s4 s5 s4 s4 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xu6 s5 s6 s5 s5 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xu7 s6 s7 s6 s6 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xu8 s7 s8 s7 s7 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xu9 s8 s9 s8 s8 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xu10 s9 s10 s9 s9 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xu11 s10 s11 s10 s10 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0
xu12 s11 vref s11 s11 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0

* per-position banks of eight units
* each bank shares its position's n-well, so the lower node carries the well of unit and bank alike
xb1 s0 b1 s0 s0 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=8
xb2 s1 b2 s1 s1 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=8
xb3 s2 b3 s2 s2 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=8
xb4 s3 b4 s3 s3 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=8
xb5 s4 b5 s4 s4 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=8
xb6 s5 b6 s5 s5 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=8
xb7 s6 b7 s6 s6 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=8
xb8 s7 b8 s7 s7 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=8
xb9 s8 b9 s8 s8 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=8
xb10 s9 b10 s9 s9 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=8
xb11 s10 b11 s10 s10 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=8
xb12 s11 b12 s11 s11 sg13_lv_pmos w=520u l=0.13u ng=52 pre_layout=0 m=8

* bank switches
* Positions 8 to 12 sit at 0.8 to 1.2 V, where an NMOS gated from 1.6 V is below threshold, so a PMOS with its
* well on the switched node serves them. The lower positions keep an NMOS, which has its drive there and adds no well.
xsn1 s1 fasth b1 vss sg13_hv_nmos w=1u l=0.45u
xsn2 s2 fasth b2 vss sg13_hv_nmos w=1u l=0.45u
xsn3 s3 fasth b3 vss sg13_hv_nmos w=1u l=0.45u
xsn4 s4 fasth b4 vss sg13_hv_nmos w=1u l=0.45u
xsn5 s5 fasth b5 vss sg13_hv_nmos w=1u l=0.45u
xsn6 s6 fasth b6 vss sg13_hv_nmos w=1u l=0.45u
xsn7 s7 fasth b7 vss sg13_hv_nmos w=1u l=0.45u
xsp8 s8 fastl b8 s8 sg13_hv_pmos w=2u l=0.4u
xsp9 s9 fastl b9 s9 sg13_hv_pmos w=2u l=0.4u
xsp10 s10 fastl b10 s10 sg13_hv_pmos w=2u l=0.4u
xsp11 s11 fastl b11 s11 sg13_hv_pmos w=2u l=0.4u
xsp12 vref fastl b12 vref sg13_hv_pmos w=2u l=0.4u

* Q3 as a diode
* Six units: with the bases crossed, delta VBE no longer falls short by the base current, and with two units the
* sleep VREF at typical rose 10.2 mV from 0 to 70 C. Ten units turned that into a fall of 3.4 mV, about 120 uV/C
* for each factor of e in density; six leave 29.1 ppm/C in sleep and, with the bank of five below, 15.7 ppm/C in
* FAST. Separate instances, so that their spread averages.
xq3u1 s0 s0 vss vss npn13G2 Nx=1 selft=0
xq3u2 s0 s0 vss vss npn13G2 Nx=1 selft=0
xq3u3 s0 s0 vss vss npn13G2 Nx=1 selft=0
xq3u4 s0 s0 vss vss npn13G2 Nx=1 selft=0
xq3u5 s0 s0 vss vss npn13G2 Nx=1 selft=0
xq3u6 s0 s0 vss vss npn13G2 Nx=1 selft=0

* Q3 bank
* long, so its off leakage stays out of Q3's current; 44 kOhm at 1.6 V still passes the bank within 0.1 mV
xsq3 s0 fasth q3b vss sg13_hv_nmos w=2u l=10u
* Five Nx = 8 units where six would keep Q3's density: in FAST the banks' own beta leaves the stack 0.2 to 0.7 %
* further below ML's density than in sleep, so FAST VREF sat 1.7 mV (typical) to 5.4 mV (fast_hot) below sleep, and
* the mode shift reached 0.52 %. A sixth more density lifts VBE3 by VT ln(54/46) in FAST alone.
xq3b q3b q3b vss vss npn13G2 Nx=8 selft=0 m=5

* collector junction balance on VREF
* a twelfth of Q2's junctions, so P3 copies the collector current without X's leakage
xdv vref vref vref vss npn13G2 Nx=1 selft=0 m=16
xsdv vref fasth dvb vss sg13_hv_nmos w=1u l=10u
xdvb dvb dvb dvb vss npn13G2 Nx=8 selft=0 m=16

* output MOS capacitor
* 4 um2, about 20 fF, kept below the stack's own 50 fF so that settling stays set by the units
xcap vss vref vss vss sg13_hv_nmos w=2u l=2u

.ends restref_stack
