mode edges, attempt 1: mirror banks switched with the mode
==========================================================

P1, P2 and P3 each gain a bank of eight times their W/L, behind an hv PMOS switch gated from
FASTL, so that in FAST the mirror carries nine times its current at the sleep value of PG. PG then
need not move at a mode edge, and P3's current steps with the stack banks at once instead of
following PG's pole. Each bank is two 10 um devices in series (240/10 um for P1 and P2, 20/10 um
for P3), 4,800 and 400 um2 of gate.

Runs: ``signoff sim signoff/restref.toml mode --corner typical`` on 2026-12-25, on the circuit of
commit e3b3ae1 with the banks added, for three switch sizes, and the vref bench at typical for the
last of them. The first row is the circuit without banks.

.. list-table::
   :header-rows: 1

   * - Mirror banks
     - Mode shift
     - Rise after FAST-to-sleep
     - Back within 1 %
     - Fall after sleep-to-FAST
     - Back within 1 %
   * - none
     - 0.137 %
     - 371.4 mV
     - 45.3 ms
     - 601.0 mV
     - 19.4 ms
   * - switches 2/0.4 um
     - 0.576 %
     - 43.0 mV
     - 39.6 ms
     - 339.4 mV
     - 9.98 ms
   * - switches 1/10 um
     - 0.206 %
     - 93.6 mV
     - 42.3 ms
     - 359.4 mV
     - 10.7 ms
   * - switches 0.5/2 um
     - 0.230 %
     - 46.7 mV
     - 39.8 ms
     - 340.5 mV
     - 9.98 ms

With 2/0.4 um switches the off switches leak from the floating bank drains into P1's and P3's
outputs and lift the sleep VREF by 3.8 mV, which is the larger mode shift. The 1/10 um switches
leak less, but their gate charge kicks VREF up by 94 mV when FASTL rises. With 0.5/2 um switches
the rise after the FAST-to-sleep edge meets its 50 mV limit, and what remains is a slow hump of
about 40 mV: each open bank's gate still holds its FAST charge and discharges it into the
position below through its own tunnelling.

Not kept. The banks add 10,000 um2 of gate to PG, 2.8 times the mirror's own, so the sleep
power-up at typical took 96.0 ms to settle against 59.0 ms without them, and the sleep pole at
slow_cold, already the slowest in every bench, would grow by the same factor. The fall after the
sleep-to-FAST edge halves but stays far above 50 mV, because the stack banks still join their
positions at zero bias and share their charge at once.
