fast_startup, attempt 3: inject into G1
=======================================

A follower from VDD into G1 lets the core's own Q2 pull PG down, at a current that ML limits,
so the mirrors never run far above their final current and VREF rises from below in both modes
(``doc/notes/start-up-overshoot.rst``).

Run: ``signoff sim signoff/restref.toml startup --corner typical`` with this version's netlists.

Result: 21.2 ms at typical, with no overshoot (``peak_pct`` 0) and 0.098 V across the worst
thin oxide. The injection phase lasts about 3 ms in FAST, and VREF then rises with the stack's
own charge.

Why 2 ms is out of reach as built: in FAST each stack position holds nine units, about 3.3 pF
at ``pre_layout=0``, and the positions are in series, so charging the stack to one ΔVBE a
position takes about 0.18 pC through P3, and VREF's own 0.1 pF load, balance dummies and MOS
capacitor take about 0.4 pC more at 1 V. P3 supplies 136 pA in FAST at typical and about 23 pA at
slow_cold, which is 4 ms and 26 ms of charging at the final current, by hand estimate. Meeting
2 ms needs a preset of VREF and every stack node by the start-up, which is not built.

Analysis with the measured poles
--------------------------------

After the branch current was tripled, a FAST power-up of the schematic at commit e3b3ae1 (an
experiment deck equal to the startup bench, with PG and G1 saved and the project's options) was
read for its last decay at typical and slow_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - PG decay envelope
     - PG ring period
     - VREF decay
     - VREF within 1 %
   * - typical
     - 1.28 ms
     - 2.8 ms
     - 2.51 ms
     - 13.9 ms
   * - slow_cold
     - 6.75 ms
     - 15.7 ms
     - 12.5 ms
     - 158.6 ms

At typical and slow_cold two time constants bound the row, and neither depends on the start-up.
PG carries about 27 pF, and a 1 % error of VREF is about 1.5 % of P3's current, or about 0.5 mV on PG, so no preset can
place PG closely enough and the last part of the FAST power-up at these corners decays with the
mirror loop.
That loop rings, so a second pole sits near its crossover, and its envelope decays with 1.28 ms
at typical and 6.75 ms at slow_cold, against the hand estimate C_PG·n·VT/I of about 0.6 ms and
3.3 ms (n = 1.4, with I of 1.7 nA and 0.27 nA from the settled supply current). Each leakage unit is also its own RC, and because both its
conductance and its capacitance follow the width, the ninefold banks do not shorten it. VREF's
last decay, 2.51 ms at typical and 12.5 ms at slow_cold, is that unit time constant. From a start
10 % away, a decay of 2.51 ms needs 5.8 ms to reach 1 %, and 29 ms at slow_cold. A 2 ms FAST
power-up therefore needs a mirror with less gate capacitance than the spread allows and a preset
of VREF and every stack node within about 1 %, and is out of reach with this architecture at
typical and slow_cold. Above about 2.5 V with typical and slow transistors these time constants do
not bound the row, because the start-up lets go before the core runs and VREF falls back, so the
FAST power-up there fails the row by far more.
