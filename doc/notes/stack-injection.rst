Sleep leakage bends VREF
========================

In sleep the sleep VREF of the first circuit rose with temperature much faster than the FAST
VREF, and the two modes sat 1.5 % apart at typical and 5.3 % at fast_hot. The first version of
this note blamed current fed into the stack by its NMOS switches. The table below shows that the
stack switches carry nothing measurable in sleep. The cause is the off switches and the Q2 bank
on the core's nodes and on VREF and S0.

The currents come from experiment decks of the netlists before and after the switch changes
below, settled in sleep (200 ms at typical, 100 ms at typical process and 70 C, 40 to 60 ms at
fast_hot) and read from each device's ``ids`` at the end of the run. The budget of the plan is
0.1 % of the branch that a node carries. The first two columns are the first cut of the switches
at 70 C, the last three this version.

.. list-table::
   :header-rows: 1

   * - Device (node it takes from)
     - first cut, tt, 70 C
     - first cut, ff, 70 C
     - tt, 27 C
     - tt, 70 C
     - ff, 70 C, 3.3 V
   * - P1, core branch I
     - 164.9 pA
     - 518.0 pA
     - 60.5 pA
     - 160.1 pA
     - 513.0 pA
   * - P3, stack branch
     - 41.3 pA
     - 129.5 pA
     - 15.2 pA
     - 40.1 pA
     - 128.3 pA
   * - ML bank switch, 5/10 um (E2)
     - 0.38 pA
     - 1.06 pA
     - 0.015 pA
     - 0.38 pA
     - 1.06 pA
   * - Q2 bank emitters on E2, then their 5/10 um switch (E2)
     - 2.67 pA
     - 3.06 pA
     - 0.015 pA
     - 0.35 pA
     - 0.89 pA
   * - Q1 bank switch, 10/10 um (C1)
     - 0.88 pA
     - 2.41 pA
     - 0.036 pA
     - 0.88 pA
     - 2.41 pA
   * - Q2 bank base switch, 1/10 um (C1)
     - 0.065 pA
     - 0.18 pA
     - 0.003 pA
     - 0.065 pA
     - 0.18 pA
   * - Q2 bank collector switch, 1/10 um (X)
     - 0.064 pA
     - 0.18 pA
     - 0.003 pA
     - 0.065 pA
     - 0.18 pA
   * - VREF balance bank switch, 1/0.45 um, then 1/10 um (VREF)
     - 0.77 pA
     - 4.26 pA
     - 0.002 pA
     - 0.065 pA
     - 0.18 pA
   * - Q3 bank switch, 2/0.45 um, then 2/10 um (S0)
     - 0.66 pA
     - 1.34 pA
     - 0.004 pA
     - 0.14 pA
     - 0.33 pA
   * - any stack bank switch
     - under 0.1 fA
     - under 0.1 fA
     - under 0.1 fA
     - under 0.1 fA
     - under 0.1 fA
   * - sleep VREF
     - 0.9988 V
     - 1.1080 V
     - 0.9734 V
     - 0.9870 V
     - 1.1274 V
   * - FAST VREF
     - 0.9736 V
     - 1.0576 V
     - 0.9722 V
     - 0.9738 V
     - 1.0574 V

None of the off switches limits itself. The far side of each (MLB, QB1, XB, DVB, Q3B) is held
within a millivolt of ground by the junction leakage of the bank behind it, so each switch sits
at VGS = 0 with its whole drain voltage across it. The Q2 bank's emitters share E2, whose ΔVBE
reverse-biases the bank's emitter junctions while its bases are pulled to VSS, and this is the
largest single current on E2. Every one of these grows about 2.7 times every 10 C, so the sleep
VREF bends upward with temperature while the FAST VREF, nine times less sensitive, does not.

The long switches and the switched Q2 bank emitters bring every off current under the budget at
27 C, where sleep and FAST VREF now agree to 0.07 %. At 70 C the switch currents still reach
0.5 % of I on E2 and C1, and the sleep VREF still rises 13.7 mV from 27 to 70 C at typical while
FAST stays within 1.6 mV. The switch currents alone account for only a few millivolts of that.
The rest is in the stack, whose units drop 96.5 % of ΔVBE in sleep and 95.1 % in FAST at tt,
70 C. At 70 C the balance dummies on VREF take 30 to 40 % of P3's current to cancel the collector
leakage on X, so a few percent of error in that balance, from the different reverse bias of the
junctions on X (0.2 V) and on VREF (1 V), moves the stack's density by a percent. At fast_hot a
further error appears only at 3.3 V: with VDD at 1.8 V the two modes agree within 0.4 %, while at
3.3 V the sleep ΔVBE sits 3.5 mV above the FAST one. Doubling the C1 dummies removed that ΔVBE
excess at 3.3 V in one run, which points at a supply-dependent current on the C1 or X side that is
not found yet. The ``mode_shift`` and ``tc_sleep`` rows stay listed with these figures.
