* restref output stack

.include restref_arrays.sp

.subckt restref_stack vdd vss pg vref fasth fastl

* P3 at a quarter of P2
* one 600 um2 unit, four 10 um devices in series as in P2
xp3a vref pg p3a vdd sg13_hv_pmos w=15u l=10u ng=2
xp3b p3a pg p3b vdd sg13_hv_pmos w=15u l=10u ng=2
xp3c p3b pg p3c vdd sg13_hv_pmos w=15u l=10u ng=2
xp3d p3c pg vdd vdd sg13_hv_pmos w=15u l=10u ng=2

* twelve stack units at ML's density
* each drops exactly the core's delta VBE, whatever the tunnelling law, because its current and width are both a quarter of ML's
xu1 s0 s1 s0 s0 sg13_lv_pmos w=520u l=0.13u ng=52
xu2 s1 s2 s1 s1 sg13_lv_pmos w=520u l=0.13u ng=52
xu3 s2 s3 s2 s2 sg13_lv_pmos w=520u l=0.13u ng=52
xu4 s3 s4 s3 s3 sg13_lv_pmos w=520u l=0.13u ng=52
xu5 s4 s5 s4 s4 sg13_lv_pmos w=520u l=0.13u ng=52
xu6 s5 s6 s5 s5 sg13_lv_pmos w=520u l=0.13u ng=52
xu7 s6 s7 s6 s6 sg13_lv_pmos w=520u l=0.13u ng=52
xu8 s7 s8 s7 s7 sg13_lv_pmos w=520u l=0.13u ng=52
xu9 s8 s9 s8 s8 sg13_lv_pmos w=520u l=0.13u ng=52
xu10 s9 s10 s9 s9 sg13_lv_pmos w=520u l=0.13u ng=52
xu11 s10 s11 s10 s10 sg13_lv_pmos w=520u l=0.13u ng=52
xu12 s11 vref s11 s11 sg13_lv_pmos w=520u l=0.13u ng=52

* per-position banks, gate side switched
* one switch a position lets each unit share its n-well with its bank, and NMOS alone keeps PMOS well leakage off the stack
xsb1 s1 fasth b1 vss sg13_hv_nmos w=1u l=0.45u
xsb2 s2 fasth b2 vss sg13_hv_nmos w=1u l=0.45u
xsb3 s3 fasth b3 vss sg13_hv_nmos w=1u l=0.45u
xsb4 s4 fasth b4 vss sg13_hv_nmos w=1u l=0.45u
xsb5 s5 fasth b5 vss sg13_hv_nmos w=1u l=0.45u
xsb6 s6 fasth b6 vss sg13_hv_nmos w=1u l=0.45u
xsb7 s7 fasth b7 vss sg13_hv_nmos w=1u l=0.45u
xsb8 s8 fasth b8 vss sg13_hv_nmos w=1u l=0.45u
xsb9 s9 fasth b9 vss sg13_hv_nmos w=1u l=0.45u
xsb10 s10 fasth b10 vss sg13_hv_nmos w=1u l=0.45u
xsb11 s11 fasth b11 vss sg13_hv_nmos w=1u l=0.45u
xsb12 vref fasth b12 vss sg13_hv_nmos w=1u l=0.45u
xb1 b1 s0 restref_stack_bank
xb2 b2 s1 restref_stack_bank
xb3 b3 s2 restref_stack_bank
xb4 b4 s3 restref_stack_bank
xb5 b5 s4 restref_stack_bank
xb6 b6 s5 restref_stack_bank
xb7 b7 s6 restref_stack_bank
xb8 b8 s7 restref_stack_bank
xb9 b9 s8 restref_stack_bank
xb10 b10 s9 restref_stack_bank
xb11 b11 s10 restref_stack_bank
xb12 b12 s11 restref_stack_bank

* Q3 as a diode
* one unit, the highest density on offer, because VBE3 must fall as slowly as possible against the PTAT stack
* self-heating off, as in the arrays
xq3a s0 s0 vss vss npn13G2 Nx=1 selft=0

* Q3 bank
xsq3 s0 fasth q3b vss sg13_hv_nmos w=2u l=0.45u
xq3b q3b q3b vss vss npn13G2 Nx=8 selft=0

* collector junction balance on VREF
* a quarter of Q2's junctions, so P3 copies the collector current without X's leakage
xdv vref vss restref_vref_dummy
xsdv vref fasth dvb vss sg13_hv_nmos w=1u l=0.45u
xdvb dvb vss restref_vref_dummy_bank

* output MOS capacitor
* 4 um2, about 20 fF, kept below the stack's own 50 fF so that settling stays set by the units
xcap vss vref vss vss sg13_hv_nmos w=2u l=2u

.ends restref_stack
