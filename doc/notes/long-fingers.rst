Long-finger leakage units
=========================

A leakage unit is an sg13_lv_pmos (w = 520 um, l = 0.13 um) with source, drain and well on one
net, and its current is the tunnelling current through the gate overlap. That current follows
the total width, so a unit can be drawn in a few long fingers. The extraction gives one device
for each finger, so eight fingers of 65 um give 8 devices where the present 52 fingers of 10 um
give 52. Every P+ finger must then be kept within 20 um of an n-well tie (LU.a), which a tie at
the end of a long finger can't do.

Limits for long fingers
-----------------------

Neither the kit's ``pmos`` PCell nor its DRC deck limits the finger width. The kit's technology
file gives ``pmos_maxW = 10u`` and ``pmos_maxNG = 100``, but the KLayout PCell never reads them,
and the model card has no width bound. The rules that a long finger meets are these:

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
     - Where it applies
   * - LU.a, P+ Activ in NWell to an n-well tie
     - at most 20 um
     - Every finger. Only the kit's maximal rule deck checks it, not the deck that ``signoff`` runs
       nor ``layout/rules.py``.
   * - LU.d, n-well tie Activ beyond its Cont
     - at most 6 um
     - A tie beside a finger must be contacted along its whole length.
   * - NW.c, NW.e, NWell enclosure of P+ Activ and of an n-well tie
     - 0.31 um, 0.24 um
     - The well edge.
   * - Act.b, pSD.d1, Cnt.g1
     - 0.21 um, 0.03 um, 0.09 um
     - The gap between a tie and the pSD of the fingers.
   * - M3.d, Metal3 area
     - at least 0.144 um²
     - A gate rail that carries one unit.

LU.a and LU.d are in section 7.2.2 of the SG13G2 Layout Rules. No rule limits the length of a
poly line or the distance of a gate from its contact, and the gate area of a unit (68 um²)
keeps every antenna ratio far below its limit. The poly of a 65 um finger has a few kilohms,
which is of no concern at picoamperes.

Simulated unit
--------------

One unit was simulated with ngspice 45 at 54 mV between the gate and the tied source, drain and
well (mos_tt, ``gmin=1e-18 abstol=1e-17 chgtol=1e-17 reltol=1e-4 method=gear rshunt=1e16``,
operating points and a 1 kHz AC analysis at each level, experiment decks of 2026-12-25, not
committed). The capacitance is the gate capacitance at 54 mV, and the charge is its integral
from 0 to 54 mV.

.. list-table::
   :header-rows: 1

   * - Netlist of one unit
     - Current at 0 C
     - Current at 27 C
     - Current at 70 C
     - Capacitance at 27 C
     - Charge at 27 C
   * - ng = 52
     - 13.102 pA
     - 16.328 pA
     - 22.322 pA
     - 288.2 fF
     - 15.62 fC
   * - ng = 8
     - 13.135 pA
     - 16.369 pA
     - 22.374 pA
     - 318.4 fF
     - 17.24 fC
   * - ng = 4
     - 13.138 pA
     - 16.373 pA
     - 22.379 pA
     - 334.5 fF
     - 18.10 fC
   * - ng = 2
     - 13.140 pA
     - 16.375 pA
     - 22.383 pA
     - 362.0 fF
     - 19.59 fC
   * - 52 devices, w = 10 um, ng = 1
     - 13.102 pA
     - 16.328 pA
     - 22.322 pA
     - 390.3 fF
     -
   * - 8 devices, w = 65 um, ng = 1
     - 13.134 pA
     - 16.369 pA
     - 22.375 pA
     - 409.4 fF
     -

The current changes by 0.3% from 52 fingers to 2, and the channel and bulk terms are below
0.02% of it. The capacitance changes with the count of fingers in the netlist because the card
divides the outer fringe capacitance (``cfrw``) by ``ng``. The extraction gives one device a
finger with ``ng = 1``, so a drawn unit carries about 410 fF whatever its finger count, 40% more
than the schematic's 288 fF. With their wiring, the extracted test unit of 8 fingers gave
16.369 pA and 422.6 fF, and one unit drawn as ``restref_core.py`` draws it gave 16.328 pA and
409.8 fF from 52 devices, so the present drawn core has the same excess on every unit.

You must start a DC sweep of one unit at 1 mV, not at 0 V. From 0 V at 0 C, gmin and source
stepping fail at the first point and the transient operating point that follows did not finish
in 10 minutes. From 1 mV, or as separate operating points, every point converges.

Drawing
-------

``layout/leakage_units.py`` draws long-finger units from the kit's PCell:

- ``LeakageUnit`` is one unit. A poly bar above the fingers joins the gates, a Metal1 bar below
  them joins the source and drain strips, and an n+ tie runs beside each outer strip for the whole
  finger, in one n-well.
- ``draw_row`` places units side by side in one well, each sharing its outer strips with its
  neighbour, with a tie between groups of at most 18 units of 4 fingers or 9 units of 8 fingers,
  so that no P+ active lies more than 19 um from a tie. Each gate bar goes up on a Metal2 stub to
  a Metal3 rail of its net.

The table compares the n-well for each finger count. A position is one stack unit and its bank
of eight in one row, and the ML row holds ML and its bank (108 units). The junction current is
that of one position's well, computed with the kit's ``ddnwpsub`` (dio_tt) at 70 C and 0.5 V.
The present figures are those of one unit as ``restref_core.py`` draws it and of the drawn core
(N-well junctions, Drawn wells), whose columns also hold shorted dummies.

.. list-table::
   :header-rows: 1

   * - Fingers
     - Unit, drawn alone
     - Well per um, unit alone
     - Well per um, position
     - Position well perimeter
     - Well per um, ML row
     - Position junction current
   * - 52, present
     - 27.62 x 12.50 um
     - 0.664 um²/um
     - 0.817 um²/um
     - 332.2 um
     - 0.889 um²/um
     - 9.58 pA
   * - 2
     - 2.84 x 261.20 um
     - 1.423 um²/um
     - 0.613 um²/um
     - 543.2 um
     - 0.529 um²/um
     - 9.93 pA
   * - 4
     - 3.86 x 131.20 um
     - 0.970 um²/um
     - 0.563 um²/um
     - 301.6 um
     - 0.529 um²/um
     - 7.29 pA
   * - 8
     - 5.90 x 66.20 um
     - 0.745 um²/um
     - 0.540 um²/um
     - 208.3 um
     - 0.530 um²/um
     - 6.24 pA
   * - 13
     - 8.45 x 41.20 um
     - 0.660 um²/um
     - 0.543 um²/um
     - 206.3 um
     - 0.535 um²/um
     - 6.24 pA

The well can't be smaller than the finger pitch of 0.51 um² for each um of width, and a row
comes within 6% of it. A unit drawn alone with its own ties needs up to twice the well of a
row, so units must share a well. About a third of a position's junction current comes from the well's
perimeter, so a narrow row of few fingers loses what it saves in area.

Eight fingers of 65 um are the choice. A position then has the smallest well and, with 13
fingers, the lowest junction current, 35% below the present position, and the 216 units of ML, the stack and their
banks give 1,728 devices where the present core gives some 10,000. Four fingers would halve the
devices again at 17% more junction current in each position.

Checks
------

The test cells (one unit of 4 and one of 8 fingers, and a position and an ML row of each) were
drawn with ``LeakageUnit`` and ``draw_row`` and checked by ``signoff run`` with
``--only drc,lvs,pex -j 1`` on 2026-12-25 (experiment configuration, not committed). DRC found no
violation in the kit's deck, LVS matched, and the extraction gave exactly one device for each
finger (4 and 8 for a unit, 36 and 72 for a position, 432 and 864 for an ML row). DRC of the ML row
of 8 fingers took 112 s. LVS also matched the drawn unit of 4 fingers against a schematic unit of
52 fingers, because only the total width is compared. LU.a, measured with the distance search of
``layout/rules.py``, gave at most 2.41 um for a unit drawn alone and 18.73 um for a position or ML
row of 8 fingers (limit 20 um). The kit's maximal rule deck, run by itself in KLayout with its
latch-up rules on, found no violation in the six cells and found LU.a in a unit of 8 fingers drawn
without ties.

The rows carry no dummies. One dummy unit at each end of a position adds two ninths to its well
and makes the row of 8 fingers too wide for ties at its ends only, so ``draw_row`` then adds a
tie inside it.
