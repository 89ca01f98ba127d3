Tolerances of settled transients
================================

Every figure comes from a transient, and most of a transient's time is spent after VREF has
settled. For each charge state, ngspice accepts a step when the estimated truncation error stays
within ``trtol`` times the larger of ``abstol + reltol * |i|`` and ``reltol * max(|q|, chgtol) / h``.
Once the circuit has settled, the charges no longer move, and the divided differences that
estimate the error hold only what each Newton solution leaves behind. That residue does not
shrink with the step, so the step falls until the residue drops under the charge floor
``trtol * reltol * chgtol``, which is 7e-21 C with ``chgtol = 1e-17`` and ``reltol = 1e-4``. The
settled step is then about 2.5 us at both corners. The floor, not ``abstol``, is what collapses
the step, because at 2.5 us the current term ``abstol * h`` is 40 times smaller than it. Raising
``chgtol`` from 1e-17 to 1e-16 lengthens the settled step ten times, and to 1e-15 about seventy
times.

A longer step has a price. Between runs with different tolerances the core nodes (PG, G1, E2,
C1, S0) agree to a few microvolts, while the upper stack (S5 to S11, B6 to B12) and VREF differ by
up to 0.4 mV, more toward the top. These nodes are held only by the leakage units, and VREF
random-walks on them by an amount that grows with the step. The supply current stays within
0.1 pA of its value throughout.

Measurements
------------

Every run below is an experiment deck with the sign-off header of the vref bench, run on
2026-12-25 in ngspice 45 on one thread, with ``gmin=1e-18 abstol=1e-17 method=gear
rshunt=1e16`` and the tolerances listed. A tail starts from a saved state with ``.ic`` lines and
without ``uic``, as the sweeps do, and keeps VDD and FAST constant. The error is the final VREF
against the tight run (``chgtol = 1e-17``, ``reltol = 1e-4``) from the same start, and the wander
is VREF peak to peak over the last third.

The starting states were made cheaply:

- typical, sleep: a power-up of 220 ms with ``chgtol = 1e-15`` (27 s), then 100 ms tight
  (128 s, 40,188 accepted and 16,002 rejected points, 112,809 iterations).
- slow_cold, sleep: a power-up of 1.32 s with ``chgtol = 1e-15``, ``reltol = 1e-3`` and
  ``abstol = 1e-16`` (20 s, still 21 mV of wander), then 600 ms with ``chgtol = 1e-15``.
- typical, FAST: 30 ms in FAST from the settled sleep state with ``chgtol = 1e-15``.
- slow_cold, FAST: a FAST power-up of 450 ms with ``chgtol = 1e-15``.

.. list-table:: Tails from a settled state
   :header-rows: 1

   * - Start, length
     - chgtol, reltol, trtol
     - CPU
     - Accepted
     - Rejected
     - Iterations
     - Final VREF
     - Error
     - Wander
   * - typical sleep, 80 ms
     - 1e-17, 1e-4, 7
     - 106 s
     - 32,370
     - 12,800
     - 90,703
     - 0.997932 V
     - reference
     - 0.24 mV
   * -
     - 1e-16, 1e-4, 1
     - 68 s
     - 22,485
     - 8,820
     - 63,058
     - 0.997852 V
     - -0.08 mV
     - 0.35 mV
   * -
     - 1e-16, 1e-4, 7
     - 9.4 s
     - 2,951
     - 1,115
     - 8,720
     - 0.997707 V
     - -0.23 mV
     - 0.88 mV
   * -
     - 1e-15, 1e-4, 1
     - 6.2 s
     - 2,037
     - 816
     - 6,224
     - 0.998049 V
     - +0.12 mV
     - 0.83 mV
   * -
     - 1e-15, 1e-4, 7
     - 11.5 s
     - 459
     - 139
     - 9,855
     - 0.996715 V
     - -1.22 mV
     - 1.77 mV
   * -
     - 1e-14, 1e-4, 7
     - 14.4 s
     - 382
     - 76
     - 12,849
     - 0.993893 V
     - -4.04 mV
     - 1.25 mV
   * -
     - 1e-14, 1e-5, 7
     - 255 s
     - 4,293
     - 1,272
     - 212,938
     - 0.997897 V
     - -0.03 mV
     - 0.42 mV
   * -
     - 1e-16, 1e-3, 7
     - 0.7 s
     - 288
     - 82
     - 738
     - 1.001215 V
     - +3.28 mV
     - 17.8 mV
   * - slow_cold sleep, 300 ms
     - 1e-17, 1e-4, 7
     - 567 s
     - 113,598
     - 43,980
     - 483,480
     - 0.929066 V
     - reference
     - 0.29 mV
   * -
     - 1e-16, 1e-4, 1
     - 489 s
     - 80,466
     - 30,895
     - 350,966
     - 0.929006 V
     - -0.06 mV
     - 0.21 mV
   * -
     - 1e-16, 1e-4, 7
     - 70 s
     - 11,199
     - 4,489
     - 68,011
     - 0.929140 V
     - +0.07 mV
     - 1.30 mV
   * -
     - 1e-15, 1e-4, 1
     - 60 s
     - 7,766
     - 3,055
     - 50,731
     - 0.929065 V
     - 0.00 mV
     - 1.53 mV
   * -
     - 1e-15, 1e-4, 7
     - 58 s
     - 1,781
     - 551
     - 57,561
     - 0.928855 V
     - -0.21 mV
     - 3.83 mV
   * - typical FAST, 30 ms
     - 1e-17, 1e-4, 7
     - 0.6 s
     - 217
     - 0
     - 442
     - 0.996914 V
     - reference
     - not measured
   * -
     - 1e-15, 1e-4, 7
     - 1.0 s
     - 216
     - 0
     - 441
     - 0.997097 V
     - +0.18 mV
     - 0.19 mV
   * - slow_cold FAST, 180 ms
     - 1e-17, 1e-4, 7
     - 12 s
     - 2,041
     - 1,248
     - 7,662
     - 0.927475 V
     - reference
     - 1.27 mV
   * -
     - 1e-15, 1e-4, 7
     - 7.7 s
     - 231
     - 7
     - 4,335
     - 0.929697 V
     - +2.22 mV
     - 0.76 mV

In FAST the maximum step of a two-hundredth of the run binds before the charge floor does, so
``chgtol`` changes little there. The typical FAST tail with ``chgtol = 1e-15`` and a maximum step
of a two-thousandth of the run gave 0.996916 V (+0.002 mV, 0.06 mV of wander, 6.9 s).

A tc sweep point was run at 70 C, typical, as a power-up from nothing:

.. list-table:: Sweep points at 70 C, typical
   :header-rows: 1

   * - Run
     - CPU
     - Accepted
     - Rejected
     - Iterations
     - Final VREF
     - Wander
   * - sleep, 220 ms with ``chgtol = 1e-15``
     - 22 s
     - 1,105
     - 358
     - 22,711
     - 1.003903 V
     - 1.64 mV
   * - the same, then 80 ms tight from its state
     - 100 s
     - 31,126
     - 12,758
     - 87,767
     - 1.003949 V
     - 0.17 mV
   * - FAST, 60 ms with ``chgtol = 1e-15``
     - 1.6 s
     - 418
     - 91
     - 1,520
     - 0.999780 V
     - 0.75 mV
   * - FAST, 60 ms tight
     - 2.7 s
     - 550
     - 150
     - 1,995
     - 0.999235 V
     - 0.39 mV

The slowest sleep pole, from an exponential fit to the tight tails that start from a coarse
state, is 9 ms at typical and 142 ms at slow_cold.

Choice
------

A tenth of the narrowest windows is 0.2 mV for ``brownout_restart``, 0.5 mV for
``mode_shift``, 0.56 mV for ``tc_sleep`` (80 ppm/C over 70 C), 0.85 mV for the line rows and
1 mV for ``vref_peak``. The settled checks ask for under 1e-3 of VREF over the last third in the
benches and under 0.3 mV in the sweeps. Every option that lengthens the settled step by more
than about 1.5 times wanders 0.8 mV or more, at both corners, and a loose run can also settle
off the tight value (-4 mV with ``chgtol = 1e-14`` at typical, +2.2 mV in FAST at slow_cold
with ``chgtol = 1e-15``). A tighter ``reltol`` does not reduce the wander and costs more
iterations, and ``reltol = 1e-3`` leaves 18 mV. ``abstol`` stays at 1e-17, the highest value that
the deck check accepts.

The benches therefore keep ``chgtol = 1e-17`` and ``reltol = 1e-4``, because each is one
transient whose settled part carries the figures. ``chgtol = 1e-16`` with ``trtol = 1`` has
nearly the same charge floor and gives the same result at 64 % of the cost at typical and 86 %
at slow_cold, which is not worth a second set of options.

The vref bench with these options (``signoff sim signoff/restref.toml vref --samples 0``,
2026-12-25) took 251 s of wall time at typical and gave 0.997893 V, and 29.7 minutes at
slow_cold for 0.928823 V. Of their timepoints, 66 % at typical and 75 % at slow_cold fall in the
settled part, at a median step of 2.4 and 2.7 us, and VREF moved 0.35 and 0.34 mV over the last
third.

The sweeps power up with ``chgtol = 1e-16`` and then run a tight part of the usual step
length from the coarse run's last state. Only the tight parts are judged against the 0.3 mV
band, and the first of them always runs. The tight part of 80 ms at typical and 480 ms at
slow_cold spans ten and three and a half times the slowest pole, enough to close the millivolt
or so that the coarse power-up leaves. ``chgtol = 1e-15`` is hardly cheaper once settled,
because its long steps need 16 to 28 iterations each, and it leaves more to close: a coarse sleep
power-up of 1.32 s at slow_cold with it took 297 s (7,656 accepted, 2,312 rejected, 262,524
iterations) and still wandered 8.3 mV over its last third. With ``chgtol = 1e-16`` the
coarse sleep power-up took 27 s at typical (7,517 accepted, 2,969 rejected, 23,221 iterations,
1.16 mV of wander) and 267 s at slow_cold (39,111 accepted, 15,303 rejected, 253,801
iterations, 2.54 mV of wander).

The tc sweep at typical with these options (``SWEEP_JOBS=1 signoff sim signoff/restref.toml tc
--corner typical``, 2026-12-25) took 1,174 s of wall time for its 16 points. Each sleep point
took 23 to 36 s coarse and 95 to 109 s tight, against 251 s for the tight power-up of the vref
bench at typical. One point (40 C) needed a second tight part, at 0.311 mV. The sweep gave
``tc.sleep_ppm`` = 93.7 ppm/C and ``tc.fast_ppm`` = 42.3 ppm/C, and its 70 C sleep point,
1.003960 V, lies 0.011 mV from the experiment deck above. At slow_cold a sleep point should
take about 267 s coarse and, from the tight tail above, about 15 minutes tight, against 29.7
minutes for the tight power-up of the vref bench. The tc sweep at slow_cold was not run.

Residual
--------

With the chosen options a settled sleep VREF still wanders by 0.2 to 0.3 mV over the last third
at typical and slow_cold, and a settled FAST VREF at slow_cold by 1.3 mV, so the 0.3 mV band of
the sweeps can fail a FAST point at slow_cold. A maximum step of 10 us in the judged FAST runs,
not a tolerance, removes that wander (the note *Settled FAST VREF wanders with the step*).
In the mode bench's experiments, three tight FAST runs at slow_cold of 180 ms from the same state after a mode edge
(experiment decks with the sign-off header of the mode bench, 2026-12-25) moved 0.47, 0.14 and
0.04 mV over their last third with a maximum step of a two-thousandth, an eight-thousandth and
a twenty-thousandth of the run, at 9, 25 and 56 s. Their levels sat up to 0.4 mV apart, so a
shorter step quiets VREF but does not fix its level to better than that. The mode bench runs
FAST with a twenty-thousandth, and at most 10 us.

Coarse and tight in one deck
----------------------------

The vref and power decks run the same split in one ngspice run. They start at
``chgtol = 1e-16``, stop at 60 % of the run (``stop when``), set ``chgtol = 1e-17`` and resume,
so the last third that the post judges is tight. The runs below were made with
``signoff sim signoff/restref.toml BENCH --corner CORNER --samples 0`` on 2026-12-25 at commit
4ffc434, against the all-tight decks of the clean-clone CI run at commit e6d8274. Both machines
carried other simulations.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - All tight
     - Coarse, then tight
   * - vref, typical
     - 0.97953 V, settled in 47.92 ms, 244 s
     - 0.97947 V, settled in 47.87 ms, 93 s
   * - vref, fast_hot
     - 1.04567 V, settled in 8.46 ms, 126 s
     - 1.04570 V, settled in 8.48 ms, 48 s
   * - vref, slow_cold
     - 0.91190 V, settled in 264.1 ms, 1,339 s
     - 0.91194 V, settled in 265.9 ms, 752 s
   * - power, typical
     - 0.70683 nW, 238 s
     - 0.70683 nW, 99 s

In an experiment copy of the typical vref deck that switched at half the run, the coarse half
took 9.6 s (2,036 accepted and 808 rejected points) and the tight half 91 s (23,812 and 9,454),
against 149 s (36,821 and 14,594) all tight. Note that ``stop when`` stays armed after it
fires, so the deck must ``delete all`` before it resumes, or the run ends one step later.

Hazard
------

Loose options can settle on a false state. A sleep power-up at fast_hot with ``chgtol = 1e-15``
and ``abstol = 1e-16`` ended at VREF = 0.318 V with 512 nA from the supply, where the project's
options give 1.0457 V and 2.83 nA (experiment runs of the circuit of commit e6d8274). Judge only
runs at the project's options.

A largest step in place of the charge floor
-------------------------------------------

A sleep tail at slow_cold with a looser charge floor and a largest step of 10 us, as the judged
FAST runs use, would cost a ninth of the tight tail. It does not give the tight level. Three
copies of the tight part of the tc sweep's sleep point at 0 C (slow_cold, 300 ms from the coarse
run's last state, the deck of the clean-clone run at commit 40ab146) were run on one core each on
2026-12-25:

.. list-table::
   :header-rows: 1

   * - chgtol, largest step
     - CPU
     - Accepted
     - Rejected
     - Iterations
     - Final VREF
     - Last third
   * - 1e-17, 1.5 ms (the sweep's tight part)
     - 1,046 s (four runs side by side)
     - 107,961
     - 42,243
     - 441,436
     - 0.912114 V
     - 0.16 mV
   * - 1e-15, 10 us
     - 118 s
     - 30,012
     - 0
     - 102,794
     - 0.918790 V
     - 0.03 mV
   * - 1e-16, 10 us
     - 117 s
     - 30,012
     - 1
     - 104,362
     - 0.918815 V
     - 0.66 mV

Both runs with the fixed step climbed steadily for 200 ms, 6.7 mV above the tight run, and then
held there, so their last third looks settled on a level that no tight run reaches. The same
test in FAST at slow_cold, both at ``chgtol = 1e-17`` for 600 ms from the sweep's FAST start,
put the run with a 10 us step 0.5 mV below the run with the timestep control's own steps
(0.91030 V against 0.91075 to 0.91085 V, 163 s against 7.5 s), with neither drifting. Why a fixed
step moves the settled level, by much more in sleep, is not explained; the sleep runs therefore
keep the charge floor of the tight options, and the FAST level is known to about 0.5 mV.
