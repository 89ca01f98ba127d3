fast_startup, attempt 1: a gentler injector on PG
=================================================

The first start-up's single 0.5/10 um injector on PG drove VREF to VDD, and the stack then
discharged it, so the FAST power-up reached 1 % only after 11.4 ms at typical. Two 0.3/10 um
devices in series halve the injector current.

Run: ``signoff sim signoff/restref.toml startup --corner typical`` on the first circuit (all 866
npn13G2 instances, NMOS stack switches, ``pre_layout=1``).

Result: 5.7 ms at typical, 2.3 ms at fast_hot, not settled after 60 ms at slow_cold. VREF still
rose to VDD first, so the time was spent discharging the stack.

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
