VREF wanders in long transients
===============================

With ngspice's default charge tolerance (chgtol = 1e-14 C), a settled sleep-mode VREF moved by
3 to 7 mV peak to peak over tens of milliseconds while the supply current stayed within 0.1 %.
Tighter reltol (1e-5) and trtol (1) did not help. The charges on the stack nodes are a few
hundred attocoulombs, so the default charge tolerance lets the timestep grow far beyond what the
integration of those nodes can bear.

The fix is chgtol = 1e-18 in every deck and in the configuration's options. The same run then
moved by 0.6 mV over the last 40 ms of 120 ms, and took twice as long. The kit's self-heating
network is switched off in every npn13G2 instance (``selft=0``), which made the transients 2.5
times faster. At picowatts the self-heating is nil.

With the banks and dummies merged into ``m`` instances and the start-up that lets go below the
final value, chgtol = 1e-18 made the sleep power-up itself the cost: the timestep fell to a few
microseconds as VREF approached its final value, without any ringing on VREF, PG, G1, E2 or the
stack nodes. A 200 ms sleep power-up at typical from the experiment decks gave:

.. list-table::
   :header-rows: 1

   * - chgtol
     - CPU time
     - VREF over the last 50 ms
     - Final VREF
   * - 1e-16
     - 22 s
     - 1.135 mV peak to peak
     - 0.97364 V
   * - 1e-17
     - 208 s
     - 0.203 mV peak to peak
     - 0.97295 V
   * - 1e-18
     - 867 s for 150 ms
     - not run to 200 ms
     - not run to 200 ms

Every deck and the configuration now set chgtol = 1e-17. Its wander sits below the 0.3 mV band of
the sweeps and the 1 mV settled check of the power-ups at typical, at a quarter of the cost of
1e-18. At slow_cold a settled sleep VREF wanders 0.29 mV over the last third of a 300 ms tail
from a saved state, and a settled FAST VREF about 1.3 mV, above the sweeps' band
(``doc/notes/tolerances.rst``). The wander at fast_hot has not been measured at this tolerance.

Once settled, a sleep power-up at typical still steps at about 2.5 us: of the 65,000 timepoints of
a 220 ms run (196 s of one core, 2026-12-24), 47,000 fall after 100 ms. Every stack node moves
with S0, the node of Q3, which jitters by tens of microvolts from one timepoint to the next.
Runs of the same power-up with vntol = 1e-8, abstol = 1e-18, chgtol = 1e-16 with trtol = 1, and
reltol = 1e-5 with chgtol = 1e-16 took between 199 s and 1004 s, so none of them cuts the
cost. A run with maxord = 1 was stopped after 16 minutes.

With the mirror cascodes, the mode bench at typical (``signoff sim signoff/restref.toml mode
--corner typical``, 2026-12-24) failed its settled check in the last FAST part: where the step
grew from about 0.1 ms to 1 ms, at 0.41 s, the settled VREF jumped 1.1 mV, from 0.9720 V to
0.9731 V, and stayed there. The first FAST part, with short steps, wandered 0.6 mV. The bench's
maximum step is now a thousandth of the run instead of a four-hundredth, and that run's FAST
part passed its check. Its sleep part then failed its own, because the stack was still settling
(below).

The sleep part of the mode bench then moved 1.0 mV over its last third, against a 0.97 mV
check: after the FAST-to-sleep edge the sleep VREF closes its last millivolts with a time
constant of about 100 ms at typical (2.85, 2.19, 1.72, 1.35 and 0.99 mV above the settled value
at 25 ms intervals), which is the stack ladder of units at the sleep current with each off
bank's gate on its node. The sleep part is now 400 ms instead of 250 ms; that run gave every mode
figure at typical in 593 s.
