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

A repair is drawn up but not built: a small cascode under P1 and under P3 that holds each mirror
device's drain near PG, so that the drain-to-gate voltage and the junction bias of P1 and P3
match P2's, together with two series devices in place of each off switch on E2 and C1. Its first
experiment runs were stopped unfinished, so ``tc_sleep``, ``line_sleep`` and ``mode_shift`` stay
listed.
