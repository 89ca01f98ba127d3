Base current of Q1, Q2 and the stack
====================================

The npn13G2 base current upsets the core in two ways. With Q1 as a diode, P1 fed Q1's collector
and both bases while P2 fed Q2's collector only, so Q1 ran below Q2's density and ΔVBE fell short
of VT·ln 8 (error 1). ML carries Q2's emitter current, but P3 copies P2's current, so every stack
unit runs below ML's density by what P2 does not carry of Q2's base current (error 2). The card's
non-ideal base current (IBEN with NEN = 2) makes β fall with density, from about 80 at fast_hot
to about 10 at slow_cold, so no fixed ratio cancels either error.

This version removes error 1 by crossing the bases, which also cuts error 2 to half the
difference of the two base currents. It does not compensate error 2 further. The mode bench prints both residuals in each mode (rows ``collector_sleep``,
``collector_fast``, ``density_sleep`` and ``density_fast``, each limited to ±0.5 %).

Crossed bases
-------------

Half the units of Q1 and of Q2 take their base from C1 and half from X, and so do half of each
bank (BB is switched from C1, BX from X). N1 and N2 carry P1's and P2's equal currents, so C1 and
X sit within N1's and N2's offset of each other. Then P1 feeds Q1's collectors and half of every
base current, and P2 feeds Q2's collectors and the other half, so the mirror sets
I_C1 = I_C2 whatever the β, at every corner, temperature and mode. An offset between C1 and X
moves half of each array's units up and half down, so ΔVBE keeps it only in second order, and the
units whose base sits on the other node see a VCB of that offset alone (0.3 to 1.7 mV), which keeps
their collector-base leakage a small fraction of its saturated value. It costs no current and no
device.

P2 now carries I_C2 plus half of both base currents, while ML carries I_C2 plus Q2's whole base
current, so error 2 becomes (I_B1 − I_B2)/2: half the difference of the two base currents in
place of Q2's whole base current. Q1 runs at eight times Q2's density and has the higher β, so the
stack still runs below ML's density at typical and slow_cold.

.. list-table:: Residuals with crossed bases
   :header-rows: 1

   * - Run (corner, mode, temperature)
     - I_C1 against I_C2
     - Stack unit against ML unit
     - VREF
   * - ``Z_t0_sleep`` (typical, sleep, 0 C, 250 ms, Q3 as six units)
     - +0.05 %
     - −0.69 %
     - 0.9823 V
   * - ``Z_t0_fast`` (typical, FAST, 0 C, 60 ms, Q3 as six units)
     - −0.02 %
     - −0.84 %
     - 0.9810 V
   * - ``X_typ_sleep_t`` (typical, sleep, 27 C, 200 ms)
     - +0.00 %
     - −0.72 %
     - 1.0112 V
   * - ``X_typ_fast`` (typical, FAST, 27 C, 60 ms)
     - −0.01 %
     - −0.77 %
     - 1.0105 V
   * - ``X_t70_sleep`` (typical, sleep, 70 C, 200 ms)
     - −0.12 %
     - −0.09 %
     - 1.0189 V
   * - ``X_t70_fast`` (typical, FAST, 70 C, 60 ms)
     - +0.03 %
     - −0.77 %
     - 1.0142 V
   * - ``X_fh_sleep`` (fast_hot, sleep, 100 ms)
     - +0.40 %
     - +0.53 %
     - 1.0629 V
   * - ``X_fh_fast`` (fast_hot, FAST, 60 ms)
     - +0.33 %
     - +0.05 %
     - 1.0575 V
   * - ``X_sc_fast`` (slow_cold, FAST, 300 ms)
     - −0.11 %
     - −2.28 %
     - 0.9717 V

These are experiment power-ups on 2026-12-25 of the schematic core, start-up and mode buffer with
the bench load and the estimated wire loads, Q3 as two units unless stated, at the project's options,
each figure the mean over the last 30 % of the run and every instance's current summed. The sums
of the base currents give the split of error 2: at typical in sleep Q1's base current is 1.42 %
and Q2's 3.51 % of the collector current, so (I_B1 − I_B2)/2 = −1.05 %; at fast_hot 0.67 % and
1.55 %. The rest of each density figure comes from leakage. At fast_hot in sleep 192 collector
junctions on X leak 63.4 pA into the substrate, which the 168 dummies on C1 balance and the 16 on
VREF take back out of the stack, E2 loses 1.9 pA through the off switches of the ML and Q2 banks,
and N1 carries 6.4 pA more than N2 (1375.2 against 1368.8 pA), which is the +0.40 % of the
collector figure. Zero-volt sources in every branch at G1 and PG (an experiment restart of 30 ms
from the same state, ``P_fh_sleep``) place those 6.4 pA: N2's drain junction, at PG about 2.5 V
above the substrate, takes 3.6 pA of the 1372.5 pA that P2 passes; P1's chain and its cascode gain
3.0 pA of n-well leakage on the way down against 1.2 pA in P2's chain; and P1's channel carries
1.1 pA more than P2's. The start-up's injector, enable and stop devices pass under 0.02 pA each.
Two changes were tried and left out, because neither moved either figure at fast_hot in sleep by
more than 0.01 %: a cascode under P2 gated from S10 like P1's, and the stop device as two in
series.

The two rows of error 2 cannot both be met by routing alone. For I_C1 = I_C2 each branch must
carry the same share of the base currents beyond its collectors, and for the stack at ML's
density P2's share must be Q2's whole base current, so the two branches together would need
2·I_B2 where only I_B1 + I_B2 exists. Any split of Q1's and Q2's bases between C1 and X that
gives I_C1 = I_C2 leaves (I_B1 − I_B2)/2. Closing the rest needs a copy of I_B2 − I_B1 with gain,
and a base current can be measured only through a follower into a base, whose VCB lets the
collector-base leakage in at 70 C: the failure of the second and third builds below.

The whole sign-off run of 2026-12-25 at commit 3590a67 (Q3 as six units with a bank of five)
gave these residuals from the mode bench:

.. list-table:: Residuals in the sign-off run
   :header-rows: 1

   * - Corner
     - I_C1 against I_C2, sleep and FAST
     - Stack unit against ML unit, sleep and FAST
   * - typical
     - +0.01 % and −0.01 %
     - −0.61 % and −0.86 %
   * - fast_hot
     - +0.41 % and +0.34 %
     - +0.55 % and −0.06 %
   * - slow_cold
     - +0.07 % and −0.07 %
     - −1.60 % and −2.90 %

The FAST stack figure at slow_cold is read at the end of a FAST run that had only just passed its
0.3 mV band, and the FAST power-up of the same bench had settled 1.5 mV higher, so that figure is
the least certain of the six.

Power-up at fast_hot
   During the first 100 us of a sleep power-up at fast_hot, N2 passes about 1 uA into X, which Q2
   cannot carry through ML, so X rises to about 0.52 V and Q1's units with their base on X carry
   it as base current, saturated, with C1 near 0.31 V. One experiment power-up of this kind (with
   the P2 cascode and the stop pair above) stopped at 76 us with a timestep too small at a Q1
   unit. Runs without those two changes, and every sign-off run so far, finished.

The circuit without crossed bases
---------------------------------

Q1 was a diode and Q2's bases were all on C1. At three times the first circuit's branch current
the errors were a third smaller than they had been, and VREF at slow_cold met its floor.

.. list-table:: Residuals without compensation
   :header-rows: 1

   * - Run (corner, mode, temperature)
     - I_C1 against I_C2
     - Stack unit against ML unit
     - VREF
   * - ``B_t0_sleep`` (typical, sleep, 0 C)
     - −4.67 %
     - −3.04 %
     - 0.9813 V
   * - ``B_t0_fast`` (typical, FAST, 0 C)
     - −4.78 %
     - −3.13 %
     - 0.9805 V
   * - ``B3_typ_fast_t`` (typical, FAST, 27 C)
     - −4.98 %
     - −3.13 %
     - 0.9795 V
   * - ``B_t70_sleep`` (typical, sleep, 70 C)
     - −4.93 %
     - −2.47 %
     - 0.9823 V
   * - ``B_t70_fast`` (typical, FAST, 70 C)
     - −4.92 %
     - −3.14 %
     - 0.9781 V
   * - ``B_fh_sleep`` (fast_hot, sleep)
     - −1.80 %
     - −0.57 %
     - 1.0457 V
   * - ``B_fh_fast`` (fast_hot, FAST)
     - −1.95 %
     - −1.22 %
     - 1.0405 V
   * - ``B_sc_sleep`` (slow_cold, sleep)
     - −11.0 %
     - −6.64 %
     - 0.915 V
   * - ``B_sc_fast`` (slow_cold, FAST)
     - −11.25 %
     - −7.44 %
     - 0.9102 V

These are experiment power-ups of the circuit of commit e6d8274 (schematic core, start-up and
mode buffer, bench load, estimated wire loads), each figure the mean over the last 30 % of the
run. The FAST runs and the fast_hot sleep run used the project's options, the other sleep runs
chgtol = 1e-15 and abstol = 1e-16, whose settled VREF wanders 3 to 6 mV. The mode bench on the
same circuit gives −4.96 % and −3.07 % at typical in sleep, and gives no figure at slow_cold
within its 25 minutes. The residuals change by more than the 0.1 % that the budget allows:
0.26 % (collector) and 0.57 % (density) from 0 to 70 C in sleep, and 0.68 % (density) between
the modes at typical and 70 C. At slow_cold VREF keeps about 10 mV above its 0.90 V floor.

The difference between the modes does not come from the off switches. With the ML bank's, the
Q2 bank's emitter and the Q1 bank's collector switches each made two devices in series, the
residuals at fast_hot moved by under 0.01 % in either mode. In FAST the banks carry eight
ninths of each current in Nx = 8 units, so the residual in FAST is mostly the banks'. That their
geometry gives them a different β at the same density is inferred from this, and was not
measured device by device. The
first circuit, at a third of today's current, had left ΔVBE at 44.7 mV against 48.9 mV and the
stack at 88.7 % of ML's density at slow_cold, and VREF at 0.874 V.

A compensation that was built and left out
------------------------------------------

The three builds below were made on the circuit without crossed bases.

The compensation below was built and measured on the circuit of commit 4a6c712 and then left
out, because with it the FAST VREF rings. In the mode bench at typical (``signoff sim signoff/restref.toml mode
--corner typical`` on 2026-12-25 at commit 5cb556f) the FAST power-up swings between 1.0326 V at 20 ms, 1.0292 V at 30 ms
and 1.0348 V at 40 ms, with a period of about 20 ms, and the same ring follows the sleep-to-FAST
edge. The sleep power-up at typical ends with a 19 ms time constant against 9 ms without it, the
FAST power-up at slow_cold rises 1.45 % above its final value against the 1 % of ``fast_peak``,
and the stack runs 1.77 % above ML's density at fast_hot. The swing is not a ring of the
follower's pole. It is a slew of C1, measured in the second build below, where a bias under the
follower and a pre-charge of G1 remove it. That build then showed why neither build can be kept
as it is: with VCB above zero, Q2's collector-base leakage reaches the stack through P2 and P3 at
70 C.


Base follower (error 1)
   Q1 is not a diode. The follower ``xnb`` (sg13_hv NMOS, gate on C1, drain on VDD) drives
   the shared base of Q1, Q2 and both banks, so P1 feeds Q1's collector alone and P2 Q2's
   collector alone. N1 and N2 carry equal currents at equal size, so X follows C1 and Q1 and Q2
   sit at the same VCB, which is the follower's VGS (0.33 V at typical in sleep, 0.40 V in
   FAST). The follower's current is the base current, drawn from VDD, 7.5 pA at typical.

Collector-base leakage
   At VCB above about 0.1 V every unit leaks from its collector into its base, about 5 fA at
   27 C and 0.1 pA at 70 C (0.4 V, typical card, VBE = 0). The 168 balance dummies on C1 have
   their base and emitter on the shared base, so C1 and X each carry 192 such junctions, to the
   base as well as to the substrate. The 16 balance dummies on VREF keep base and emitter on
   VREF and balance only the substrate leakage.

Base-current replica (error 2)
   Eight npn13G2 units (``restref_qr``) are fed by PR, a 24th of P2, so they run at Q2's density.
   Their own follower ``xnr`` holds them at Q2's VCB and carries their base current, a 24th of
   Q2's. PF and PFO mirror it into VREF at twice its value, so VREF receives a twelfth of Q2's
   base current and the stack carries a twelfth of ML's current. The replica has its own bank of
   eight Nx = 8 units, switched as Q2's bank is, so it keeps Q2's density in FAST.

Start-up path
   The base sits two VGS below G1, and the start-up injector lifts G1 only to about
   VDD − 0.75 V. Two 1/10 um PMOS in series (``xsb``, ``xsb2``, gate on VREF, from G1 to the
   base) conduct while VREF is low. In FAST at 0 C, G1 sits 0.45 V above VREF, and the path
   still takes 0.2 % (typical) to 0.9 % (slow_cold) of P1's current.

The follower, the replica and its feed add about 29 pA of supply current at typical.

Measured residuals of the compensation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure below comes from an experiment power-up of the schematic core with the start-up
and mode buffer, the bench load and the estimated wire loads, run with gmin = 1e-18,
abstol = 1e-16, chgtol = 1e-15, reltol = 1e-4, method = gear, and settled for the time given.
I_C1 and I_C2 are the sums of the instances' collector currents ([ic]), banks included in
FAST. A stack unit is compared with an ML unit by gate current, each position's bank included in
FAST.

.. list-table::
   :header-rows: 1

   * - Run (corner, mode, temperature)
     - Length
     - VREF
     - I_C1 against I_C2
     - Stack unit against ML unit
     - VCB
   * - ``V_typ_sleep`` (typical, sleep, 27 C)
     - 250 ms
     - 1.0362 V
     - −0.04 %
     - +0.32 %
     - 0.33 V
   * - ``V_typ_fast`` (typical, FAST, 27 C)
     - 100 ms
     - 1.0352 V
     - −0.06 %
     - +0.24 %
     - 0.40 V
   * - ``V_t70_sleep`` (typical, sleep, 70 C)
     - 250 ms
     - 1.0450 V
     - −0.09 %
     - +0.39 %
     - 0.03 V
   * - ``V_t70_fast`` (typical, FAST, 70 C)
     - 100 ms
     - 1.0376 V
     - +0.02 %
     - −0.58 %
     - 0.03 V
   * - ``V_fh_sleep`` (fast_hot, sleep)
     - 200 ms
     - 1.0932 V
     - +0.27 %
     - +1.74 %
     - 0.06 V
   * - ``V_fh_fast`` (fast_hot, FAST)
     - 100 ms
     - 1.0835 V
     - +0.21 %
     - +0.70 %
     - 0.07 V
   * - ``V_t0_sleep`` (typical, sleep, 0 C)
     - 400 ms
     - 1.0317 V
     - 0.00 %
     - +0.44 %
     - 0.39 V
   * - ``W2_t0_fast`` (typical, FAST, 0 C)
     - 100 ms
     - 1.0297 V
     - −0.23 %
     - +0.24 %
     - 0.46 V
   * - ``V_sc_sleep`` (slow_cold, sleep)
     - 450 + 400 ms
     - 1.0057 V
     - +0.05 %
     - +0.58 %
     - 0.41 V
   * - ``W2_sc_fast2`` (slow_cold, FAST)
     - 200 + 300 ms
     - 0.9986 V
     - −0.89 %
     - −0.19 %
     - 0.48 V

Each figure is the mean over the last 30 % of its run. A length of two parts is a power-up and a
restart from its final node voltages. The runs named ``V_`` had the start-up path taken from C1,
which is off in every settled state. The runs named ``W2_`` have the final path, which matters
only in FAST at 0 C. The sleep runs at 27 C and 70 C still
wander by 2 to 3.5 mV of VREF over that window, which is the loose options' wander and not
settling, and it moves the stack figure by up to about 0.2 %. With the follower in place but no
replica (runs ``U_typ_sleep`` and ``U_typ_fast``, the same options), the stack ran 2.65 % and
2.56 % below ML's density at typical, which is the size of the second error today.

The experiment runs took 26 to 32 s of one core for a 250 ms sleep power-up at typical (1,166 to
1,213 accepted and 372 to 398 rejected timepoints, ``rusage all``) and 2 to 3 s for a 100 ms
FAST power-up.

The sign-off benches (schematic, ``--samples 0``, run on 2026-12-25) gave:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Commit
     - Figure
     - Wall time
   * - vref, typical
     - a6f3e84
     - 1.0331 V, settled in 61.9 ms (0.9979 V and 59.0 ms at 4a6c712)
     - 4 min 44 s
   * - power, typical
     - a6f3e84
     - 0.760 nW (0.707 nW at 4a6c712)
     - 4 min 31 s
   * - vref, fast_hot
     - a7f41f9
     - 1.0932 V, settled in 40.0 ms
     - 3 min 5 s

At a6f3e84 the VREF balance dummies took the collector-base leakage as well, which put the stack
about 0.5 % lower at typical than the final circuit does, so the final sleep VREF at typical is
about 1.036 V (run ``V_typ_sleep``). The vref bench at slow_cold was stopped after 30 minutes of
one core without a result, so the slow_cold figure comes from the experiment runs only.

Failures met while building it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These are kept because each one looks harmless on paper.

Q2 below VCB = 0
   With N1 as the follower from G1 and N2 at N1's size, N2 carried fifteen times N1's current
   and Q2 sat at VCB = −70 mV. Its forward collector junction fed 2.9 pA of base current into
   the parasitic substrate PNP, and I_C2 read 1.6 % above I_C1. N1 and N2 now carry equal
   currents, and the follower sets one VCB for both devices.

A fixed VCB against the leakage
   A replica held at a VCB other than Q2's does not match Q2's base current, because the
   collector-base leakage (5 fA a unit at 27 C) is 12 % of a Q2 unit's base current at typical.
   The replica follower therefore runs at the base follower's density, and the dummies on C1
   carry the same leakage into the base.

Narrow PR fingers
   PR at 2.5 um fingers passed 3.6 % (typical) and 4.7 % (slow_cold) more than a 24th of P2,
   whose fingers are 10 um wide. PR is drawn at 2.4 um.

Replica bank switches
   A single 1/10 um base switch from RB leaked 0.18 pA at fast_hot, 73 % of the replica's base
   current, so the base switch is two devices in series. A bank with its own feed and follower
   was tried and dropped: its follower leaked 1.5 pA into RD at VGS = 0, and its feed ran the
   replica at nine times Q2's density in FAST.

Start-up
   The base sits two VGS below G1, and the injector of the start-up lifts G1 only to about
   VDD − 0.75 V, so at slow_cold VREF stayed at 0.09 V for more than a second. The path
   fixes this. At 1/2 um it took 1.7 % of P1's current in FAST at typical and 0 C and 7 % at
   slow_cold. Taken from C1, at 4/1 um and at 40/1 um, it was off in every settled state but
   too weak for a FAST power-up at 0 C (VREF 0.33 V and 0.25 V after 100 ms). Two 1/10 um
   devices from G1 start a sleep power-up at slow_cold in about 60 ms and a FAST one in about
   280 ms.

Open points of the compensation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- At 70 C the collector-base leakage of a unit (about 0.1 pA) exceeds its base current at
  typical and at fast_hot. The follower then carries almost nothing, and VCB falls to 25 to
  65 mV, where the leakage is no longer saturated. X's collector-base leakage reaches the stack
  through P2 and P3, and the stack runs 1.74 % above ML's density at fast_hot in sleep. A VREF
  balance that takes this leakage at Q2's own VCB would remove it. Dummies with base and emitter
  on VSS took it at 1 V and put the stack 5.9 % below ML's density at typical and 70 C.
- The start-up injector's off current into G1 (N1 carried 1394 pA against N2's 1375 pA at
  fast_hot) adds to Q1's collector and gives the +0.27 % of I_C1 at fast_hot.
- The stack figure moves by 0.97 % between the modes at typical and 70 C, and by 1.0 % at
  fast_hot, above the 0.1 % that the budget allows.
- The sleep VREF at typical rises from 1.0317 V at 0 C to 1.0450 V at 70 C (``V_t0_sleep``,
  ``V_t70_sleep``), about 180 ppm/C by the box method, against 66.9 ppm/C before. The full ΔVBE
  now overcompensates VBE3. Lowering Q3's density about ninefold in sleep (Q3 and its Nx = 8
  unit always on, a larger FAST bank) would take out about 190 uV/C (estimated). The tc bench
  has not been run on this circuit.
- VREF at fast_hot rose from 0.9942 V to 1.0932 V, more than the residuals above explain. The
  cause is not yet measured.
- The new nets (base, PRX, RB, RD, RBC, RBB, RBM) have no wire loads in the estimated wire
  loads of the schematic.
- The spread was not re-run. The replica and its feed enter VREF divided by about β (4.3 % of
  the branch at typical), so a 4.5 % mirror spread of PF and PFO gives about 0.6 mV, under 1 %
  of the variance. The follower and N1, N2 set only VCB.

A second build: follower bias and G1 pre-charge
-----------------------------------------------

The compensation above was rebuilt on the circuit of commit e6d8274 (Q3 as two units) and
measured in experiment power-ups of the schematic core, start-up and mode buffer with the bench
load and the estimated wire loads. FAST runs and the typical sleep run used the project's
options, the other sleep runs chgtol = 1e-15 and abstol = 1e-16. The circuit was not merged,
for the reason given at the end of this section.

Follower starvation
   In a FAST power-up at typical, C1 and X start about 260 mV below their settled level and
   rise at about 10 mV/ms for 25 ms. During that time the follower carries 0.1 to 0.6 pA
   against its settled 67 pA. The bases are fed instead by the displacement current of the
   collector-base capacitance as C1 and X rise, so C1 is charged only by the mirror's excess
   current, about 3 % of the branch (PG sits 1 mV low). VREF settles only when C1 arrives, at
   about 40 ms. The replica's collector node PRX starves in the same way and its follower comes
   on at about 25 ms. This is the swing that the first build showed in FAST.

Follower bias
   A diode-connected npn13G2 unit on BASE (an Nx = 8 unit on BB in FAST) runs at Q1's density,
   so it draws a twenty-fourth of Q1's current through the follower in either mode and at every
   corner. With one, two or three such units PG settled in 12 ms in a FAST power-up at typical
   against more than 30 ms without, and 50 pA or 200 pA from an ideal source did the same. Three
   units cost 22 pA at typical in sleep, one unit 7.5 pA.

G1 pre-charge
   A 0.3/10 um PMOS from VDD to G1, gated by the detector node D of the start-up, holds G1 high
   until the mirror current passes the detector's reference. C1 then approaches its level from
   above, where Q1 pulls it down with its full transconductance, instead of from below. This
   replaced the start-up path from G1 to the base, which in FAST at slow_cold still took 2 %
   of P1's current. An injector from SU into the base was tried first and drew 15 nA (0.3/10 um)
   or 6.7 nA (two 0.15/10 um in series) for 20 to 50 ms at slow_cold, with VREF 5 % above its
   final value after the kill.

Replica at a twelfth
   Sixteen units fed with a twelfth of P2 (5 um PR devices) and a 1:1 mirror of 1/4 um devices
   into VREF halve the replica's pole against eight units at a twenty-fourth and a 1:2 mirror of
   1/10 um devices. A pre-charge of PRX from D, like G1's, put the sleep VREF at slow_cold at
   1.595 V after 20 ms, because the replica's follower then drives the mirror hard, so it was
   taken out. Without it the replica still arrives last, at about 20 ms in FAST at typical.

P1 headroom
   With the follower G1 sits at VBE plus two VGS, 1.48 V in FAST at slow_cold against its
   1.6 V supply, so P1 had 0.12 V and passed 0.63 % less than P2. N1 and N2 at 240/1 um and
   the follower at 20/1 um bring this to 0.16 %.

.. list-table:: Residuals of the second build (one bias unit unless stated)
   :header-rows: 1

   * - Run (corner, mode, temperature)
     - I_C1 against I_C2
     - Stack unit against ML unit
     - VREF
   * - ``I_typ_sleep`` (typical, sleep, 27 C, three bias units)
     - −0.03 %
     - +0.39 %
     - 1.0182 V
   * - ``K_typ_fast`` (typical, FAST, 27 C)
     - −0.05 %
     - +0.22 %
     - 1.0168 V
   * - ``K_t0_sleep`` (typical, sleep, 0 C)
     - 0.00 %
     - +0.30 %
     - 1.0143 V
   * - ``K_t70_sleep`` (typical, sleep, 70 C)
     - −0.24 %
     - +2.35 %
     - 1.0376 V
   * - ``K_sc_sleep`` (slow_cold, sleep)
     - +0.05 %
     - +0.91 %
     - 0.9909 V
   * - ``K_sc_fast`` (slow_cold, FAST)
     - −0.16 %
     - +0.10 %
     - 0.9854 V

Each figure is the mean over the last 30 % of the run. Without the compensation (``B_sc_fast``,
the circuit of commit e6d8274, FAST at slow_cold, 300 ms at the project's options) Q1 ran
11.25 % below Q2 and the stack 7.44 % below ML's density, and VREF settled at 0.910 V. With it,
the FAST power-up at slow_cold stayed within 1 % of its final value from 89 ms against 118 ms,
with no overshoot, the one at typical from 20.1 ms against 12.9 ms, and the sleep power-ups
from 54 ms at typical and 289 ms at slow_cold. The sleep
supply current at typical rose from 393 pA to 455 pA with three bias units (0.82 nW), of which
about 16 pA come from the larger ΔVBE, 15 pA from the replica's feed and 7.5 pA from the base
current now drawn from VDD.

Why the second build was not kept
   At typical and 70 C the collector-base leakage of the 192 junctions on C1 (11.6 pA, read at
   the dummies) and of Q2's collectors exceeds the base current and the bias together. The
   follower falls to 1.2 pA, VCB to 62 mV, and the replica's follower to 0.03 pA. P2 supplies
   Q2's share of that leakage, P3 copies it into the stack, and the replica, whose follower
   is now off, cannot take it back out, so the stack runs 2.35 % above ML's density. The
   sleep VREF at typical then rises 23 mV from 0 to 70 C, about 320 ppm/C by the box method
   before any change of Q3, against 47.1 ppm/C for the uncompensated circuit, whose Q2 runs at
   VCB = 0 and has no such leakage. Even from 0 to 27 C the full ΔVBE adds about 140 uV/C,
   which would take Q3 at about five times its present area to centre.

   A follower holds VCB at a VGS, so any compensation of this kind brings the leakage in. It
   must either let the replica's injection fall below zero (a bias on the replica's follower
   with a matched sink on VREF, whose own base current leaves about 0.2 % at typical and
   0.55 % at slow_cold), or take Q2's collector-base leakage out of P3's reference at Q2's own
   VCB. Neither has been built.


A third build: the follower gated from G1
-----------------------------------------

A follower gated from G1 rather than C1, at the current density of N1, holds Q1 and Q2 at VCB
near zero. Its bias (four diode units on BASE, four Nx = 8 units on BB in FAST) keeps it at
about a sixth of Q1's current, and its width (0.67/4 um against N1's 4/4 um) matches N1's
density at that bias, so VCB is the follower's excess VGS for the base current alone, and
never negative. G1 stays at VBE plus one VGS as in this version, so P1 keeps its headroom, and
C1 follows G1 through N1, so nothing starves at power-up and no pre-charge is needed. This
build compensates the first error only. It was measured in experiment power-ups on the
circuit of commit 4ffc434 (``V_`` runs, the options of the second build).

.. list-table:: Residuals of the third build (no replica)
   :header-rows: 1

   * - Run (corner, mode, temperature)
     - I_C1 against I_C2
     - Stack unit against ML unit
     - VCB
   * - ``V_t0_sleep`` (typical, sleep, 0 C)
     - −0.01 %
     - −3.31 %
     -
   * - ``V_t27_sleep`` (typical, sleep, 27 C)
     - −0.02 %
     - −3.31 %
     -
   * - ``V_t70_sleep`` (typical, sleep, 70 C)
     - −0.11 %
     - −1.94 %
     - 4.0 mV
   * - ``V_typ_fast`` (typical, FAST, 27 C)
     - −0.03 %
     - −3.12 %
     -
   * - ``V_sc_fast`` (slow_cold, FAST)
     - −0.08 %
     - −7.16 %
     -

The FAST power-up at typical stayed within 1 % of its final value from about 13 ms, as without
the follower. Even 4 mV of VCB lets an eighth of the saturated collector-base leakage through
at 70 C, which moves the stack's density by 1.4 % from 27 to 70 C against 0.6 % without the
follower, and the sleep VREF at typical rises 9.5 mV from 27 to 70 C. A replica for the second
error would have to sit at the same VCB near zero, and its follower, whose current is the
measurement, cannot carry a bias. This is the open design question of the compensation.
