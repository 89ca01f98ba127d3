Wider leakage units lift VREF to the supply
===========================================

To cut every leakage ratio by three, ML, its bank, the twelve stack units and their banks were
widened from 520 um to 1560 um (ng 52 to 156) in a copy of the netlist, and a sleep power-up was
run at typical, 27 C and 70 C (experiment decks, 2026-12-24, not committed). ML then carried
about 195 pA as expected, but VREF settled at 1.770 V at 27 C and 1.766 V at 70 C, with P3 in its
linear region at 32.7 pA and 115 mV across each stack unit on average.

A DC sweep of one 520 um unit at typical and 27 C gives 18.3 pA at 60 mV, 29.5 pA at 100 mV and
40.5 pA at 160 mV, so the unit's current levels off above about 100 mV, and the sweep point at
140 mV returned 37.7 nA, a solver fault at that point. A separate operating point at 140 mV gives
37.1 pA, in line with its neighbours, so the fault lies in the sweep (Long-finger leakage units,
Simulated unit). Why the wider stack needs 115 mV a unit at a third of ML's density is not found,
because the stack node voltages of that run were not saved. The change was not taken into the
design, and the currents stay as they are.
