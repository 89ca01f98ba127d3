mode edges, attempt 2: stack banks closed slowly
================================================

On top of the mirror banks of attempt 1 (0.5/2 um switches), the stack bank switches take their
gates from two slow nodes. A copy of P2's current, enabled from FASTL, charges FASTHS through
100 um2 of gate, and FASTLS falls through a long NMOS gated from FASTHS, so each bank closes over
a few milliseconds while P3's bank current charges it. Leaving FAST, both nodes return at once.
The ramp follows the core's current, so it should track the corner as the charge that the banks
need does.

Run: ``signoff sim signoff/restref.toml mode --corner typical`` on 2026-12-25, on the circuit of
attempt 1.

Result at typical: the fall after the sleep-to-FAST edge is 217.0 mV (340.5 mV in attempt 1)
and VREF is back within 1 % after 5.37 ms (9.98 ms), with a mode shift of 0.229 %. The rise
after the FAST-to-sleep edge grows to 56.6 mV, because the slow gates now return at once and
their charge reaches the stack, and it is back within 1 % after 40.1 ms. VREF first falls to
0.78 V at the edge itself, where the core's own ML, Q1 and Q2 banks and the mirror banks close at
once, and then rings once as the stack banks close. Not kept, for the reasons of attempt 1.
