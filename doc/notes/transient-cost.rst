Transients cost
===============

A transient's cost follows the number of devices and how often the fastest node forces a short
step. Three changes set the present cost:

- Every bank and balance dummy whose own spread carries nothing is one instance with ``m``
  (npn13G2 and sg13_lv_pmos alike). The simulated npn13G2 count fell from 866 to 224 and the
  leakage devices from 144 to 29. Q1, Q2, ML and the twelve stack units stay separate
  instances, because the kit draws one spread per instance.
- The stack switches are NMOS on positions 1 to 7 and PMOS only on positions 8 to 12. With a
  PMOS on all twelve, 10 ms of sleep power-up took 16 s at typical; with the split it took 6 s.
- The start-up lets go below the final VREF, so no run spends tens of milliseconds discharging
  the stack from VDD.

With chgtol = 1e-18, in the experiment decks, a FAST power-up of 40 ms at typical took about 5 s of one core and 300 ms at slow_cold
about 30 s. A sleep power-up is still costly, because once VREF has settled the step falls to about
2.5 us (Tolerances of settled transients): 60 ms at fast_hot took 49 s.

In the whole run of 2026-12-24 (chgtol = 1e-17, all eight cores busy) a sleep power-up of 220 ms
at typical took about 4 minutes, and the slow_cold power-ups of 1.32 s did not finish within
45 minutes.

The sweeps now power up with ``chgtol = 1e-16`` and judge only a tight part run from that
state (Tolerances of settled transients). The tc sweep at typical (2026-12-25, one point at a
time) took 23 to 36 s for each coarse sleep power-up and 95 to 109 s for each tight part of
80 ms, against 251 s for the tight sleep power-up of the vref bench.

The separate instances of Q1 and Q2 are now the larger part of a step's cost. The tight part of
the tc sweep's sleep point at 0 C (slow_cold, the deck of the clean-clone run at commit 40ab146)
was run for 20 ms twice on 2026-12-25, side by side on an idle machine: with the 216 units as
they are it took 36.4 s (7,525 accepted and 2,914 rejected points, 32,176 iterations, 27.7 s of
it loading devices), and with each array as one instance with ``m`` 14.8 s (7,600, 2,935 and
32,057; 12.6 s). Without mismatch the two netlists are the same circuit. The sign-off gives the
samples row and the corner runs the same cells, and nothing in a deck's header tells a sample
from a corner run, so the arrays stay separate everywhere, and the whole sign-off run pays about
two and a half times for every step of every run.
