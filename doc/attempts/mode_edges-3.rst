mode edges, attempt 3: charge for the banks from the FAST edge
==============================================================

On top of the mirror banks of attempt 1 (0.5/2 um switches), two capacitors from FASTH bring
the charge that the banks take when they join at zero bias: 1.5 pF on E2 for ML's 96 bank
units, and 150 fF on VREF for the stack banks, whose charge passes down the series stack. They
were sized for 0.6 pF a unit; at the 0.37 pF a unit that ``pre_layout=0`` gives, ML's bank needs
about 1.9 pC at 54 mV and each stack bank about 0.16 pC, so both bring somewhat more than that
at 1.8 V. The capacitors couple
the same charge the other way at the FAST-to-sleep edge, when the banks have already left.

Runs: ``signoff sim signoff/restref.toml mode --corner typical`` on 2026-12-25, on the circuit of
attempt 1, first with the kit's MIM capacitor (``cap_cmim``, 32 and 10 um square) and then with
hv PMOS gates of the same capacitance (15/20 um and 5/6 um, well on E2 and on VREF).

Result: neither run finished within the mode bench's 25 minutes at typical, against about nine
minutes for attempt 1. An experiment deck of the MIM version ran 16 minutes for the first 110 ms
without finishing, and one of the hv PMOS version, shortened to 230 ms, did not finish within
25 minutes. The MIM model puts 55 mOhm in series with each capacitor, on nodes whose
currents are picoamperes, and the opposite kick at the FAST-to-sleep edge drives E2 below VSS by
the charge that the banks no longer take. Which of the two stalls the run was not measured.
Not kept.

Analysis for both FAST-edge rows: each stack position's bank holds eight times a unit's
capacitance, about 3 pF at ``pre_layout=0``, and joins its position at zero bias, so the
position's voltage is shared down to about a ninth at once unless its charge comes from outside
the stack. P3's bank current, 120 pA at typical and about 30 pA at slow_cold, brings it back in
about C·ΔVBE/I, the unit's own time constant, which the FAST power-ups measure at 2.51 ms at
typical and 12.5 ms at slow_cold (``doc/attempts/fast_startup-1.rst``). A return within 1 % in
2 ms therefore needs the charge from outside the stack, in proportion to ΔVBE and independent of
the supply, which none of the three attempts gives.
