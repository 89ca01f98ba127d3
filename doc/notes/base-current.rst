VREF falls at slow_cold
=======================

At slow_cold the FAST VREF settled at 0.874 V, below the 0.90 V floor of the main-function row,
while typical gave 0.973 V and fast_hot 1.058 V. The oxide corner alone (VT·ln 0.243 on VBE3,
partly undone by the wcs HBT) accounts for about 30 mV. The rest comes from the npn13G2 base
current, which the plan leaves out:

- P1 feeds Q1's collector and the bases of Q1 and Q2, while P2 feeds Q2's collector only, so Q1
  runs below Q2's density by about 2/β and ΔVBE falls short of VT·ln 8.
- ML carries Q2's emitter current, but P3 copies only its collector current, so each stack unit
  runs at 1/β below ML's density and drops less than ΔVBE.

The kit's non-ideal base current (IBEN with NEN = 2) makes β fall with current density, so both
errors grow as the oxide corner and the cold cut the current. FAST power-ups from the experiment
decks gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - E2 (ΔVBE)
     - VT·ln 8
     - Stack unit against E2
     - VREF
   * - slow_cold
     - 44.7 mV
     - 48.9 mV
     - 88.7 %
     - 0.874 V
   * - typical
     - 52.8 mV
     - 53.8 mV
     - 95.0 %
     - 0.973 V
   * - fast_hot
     - 62.7 mV
     - 61.5 mV
     - 98.3 %
     - 1.058 V

The shortfall reaches VREF twelve times, about 100 mV at slow_cold. It is not fixed in this
version. A fix must hand ML's branch the base current as well, for example by feeding Q2's base
current back into P2's branch, or by raising the density of Q1 and Q2 where the spread allows,
and it moves the TC, so the tc bench must follow it. The ``vref_corners`` row stays listed.
