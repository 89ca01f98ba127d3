Mirror drain leakage bends the sleep VREF
=========================================

At fast_hot the sleep VREF settles at 1.049 V with VDD at 1.6 V and at 1.127 V with VDD at
3.3 V, and at typical it rises 13.3 mV from 30 to 70 C in sleep while FAST rises 1.8 mV. The
currents below locate most of both. They come from experiment decks of the present netlists
(not committed), settled sleep power-ups of 60 ms at fast_hot and 100 to 150 ms at typical, run on
2026-12-24. The well and body currents were read through 0 V sources put in series with the
n-wells of P1, P2 and P3 and the bodies of N1, N2 and every NMOS switch in a copy of the
netlist.

.. list-table::
   :header-rows: 1

   * - Current
     - fast_hot, 1.6 V
     - fast_hot, 3.3 V
     - typical, 70 C
   * - P1 channel (bottom device)
     - 481.2 pA
     - 513.5 pA
     - 160.6 pA
   * - P1 n-well (its drain on G1)
     - 2.14 pA
     - 58.7 pA
     - 2.28 pA
   * - P2 n-well (its drain on PG)
     - 1.09 pA
     - 1.10 pA
     - 1.01 pA
   * - N2 body (its drain on PG)
     - 0.012 pA
     - 1.77 pA
     - 0.014 pA
   * - every NMOS switch body
     - not run
     - not run
     - under 0.01 pA

The well current of P1 enters G1 beside the mirrored current, so Q1 runs above Q2's density and
ΔVBE grows. At 3.3 V it is 11 % of the branch current, which is the supply dependence of the
sleep VREF at fast_hot, and it is nine times smaller in FAST. It grows with the drain-to-gate
voltage of P1's bottom device (2.4 V at 3.3 V), so it is gate-induced drain leakage and junction
tunnelling rather than junction generation, which would not depend on VDD this strongly. P2, a
diode, has no drain-to-gate voltage and its well current does not move.

At typical and 70 C the stack units run 96.2 % of ML's unit current, against 94.5 % at 27 C.
Q2's base current accounts for 0.4 % of that rise (β grows from 16.7 to 18.5). The rest comes
from current that enters VREF beside P3's channel (about 0.3 pA, from P3's drain junction) and
current that leaves E2 through the off switches of the ML and Q2 banks (0.73 pA). Each npn13G2
unit also carries 0.33 pA from collector to substrate at 70 C (1.9 fA at 27 C), which the Q2
collector current and the balance dummies on C1 and VREF cancel to within 0.05 pA. Note that
ngspice reports that substrate current as ``[is]`` and leaves it out of ``[ic]``, as the
current balance at VREF shows.

Repair
------

Each mirror output now has a 1/1 um hv PMOS cascode below it, so that P1's and P3's lowest
devices see about the drain-to-gate voltage of P2, a diode. The cascode under P1 is gated from
S10, two stack units below VREF; the one under P3 is a diode from VREF. The off switches on E2
and C1 are unchanged. The variants below were settled sleep and FAST power-ups in experiment
decks (not committed) on 2026-12-24; the TC figures are ``signoff sim signoff/restref.toml tc
--corner typical`` runs of each variant in this checkout.

.. list-table::
   :header-rows: 1

   * - Cascode gates (P1, P3)
     - sleep VREF, typical, 70 C
     - tc_sleep, typical
     - FAST VREF, fast_hot, 1.6 V
     - start at fast_hot, 3.3 V
   * - none (the previous circuit)
     - 0.98703 V
     - 196.1 ppm/C
     - not run
     - yes
   * - VREF, VREF (diode)
     - 0.97707 V
     - 58.4 ppm/C
     - 1.0347 V
     - yes
   * - S10, S10
     - 0.97869 V
     - 82.6 ppm/C
     - 1.0436 V
     - yes
   * - S10, VREF (diode), built
     - 0.97774 V
     - 66.9 ppm/C
     - 1.0418 V
     - yes
   * - VREF, S10
     - 0.97799 V
     - not run
     - 1.0359 V
     - not run
   * - VREF, VREF, 4/1 um
     - not run
     - not run
     - 1.0423 V
     - no: VREF at 0.31 V after 60 ms

The sleep VREF at 30 C is 0.9731 V in every variant. A gate on VREF leaves P1's lowest device
0.08 V in FAST at fast_hot and 1.6 V, below the three thermal voltages it needs, so that point
falls about 10 mV under the 1.8 V one; S10 gives it 0.15 V. A lower gate raises the drain-to-gate
voltage again and the sleep VREF at 70 C with it, so the built circuit takes S10 for P1, whose
headroom sets the FAST line, and keeps P3 a diode. Wider cascodes put more gate charge on the node
that the kill reads: with 16 um under P1 alone, the supply ramp coupled VREF to 0.5 V at fast_hot
and 3.3 V and the kill fired before the core ran.

At fast_hot with both gates on VREF the sleep VREF is 1.0456 V at 1.6 V and 1.0589 V at 3.3 V,
against 1.049 V and 1.127 V before, so the mirror leakage that set the supply dependence is
gone. What is left, 0.74 %/V, is not located yet: with both gates on S10, Q1's VBE rises 0.6 mV
from 1.6 to 3.3 V while Q2's rises 0.2 mV, so P1 still gives G1 a little more current at 3.3 V. Reading the well currents
through 0 V sources in series, as for the table above, stopped the transient with a timestep too
small at that source in this circuit, so that measurement was not repeated.
