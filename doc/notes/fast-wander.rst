Settled FAST VREF wanders with the step
=======================================

In FAST mode at slow_cold (ss MOS, wcs HBT, 1.6 V, 0 C) a settled VREF of about 0.91 V moved
1 to 6 mV peak to peak over the last third of a run at the project's options, so the startup
bench gave no figure there (5.9 mV after 0.24 s against its 0.91 mV check) and the FAST points
of the tc and line sweeps never reached their 0.3 mV band. The wander is set by the
integration step, not by the mirror loop. With a maximum step of 10 us in every FAST run that
is judged, it falls to about 0.14 mV.

Where it sits
-------------

During the wander the core is still and the whole output stack moves as one. In a tail with a
100 us maximum step (100 to 140 ms) the standard deviation was 0.5 uV on PG, 2 uV on G1 and
about 1 uV on E2, C1 and X, against 101 uV on S0, 131 uV on S3, 152 uV on S6, 150 uV on S10
and 130 uV on VREF. S0, the node of Q3, moves with the rest, so the stack's level drifts on
Q3, and each unit's gate current follows it by about 1 fA.

The mirror loop is not the cause. A pulse of 2 pA for 1 ms out of PG (10 us steps) pulled PG
210 uV down, overshot once by 60 uV and settled within 20 ms, and VREF moved less than
0.1 mV. A 2.5 ms ripple that shows on the stack with a fixed 100 us step is absent with 30 us
and 10 us steps, so it belongs to the discretisation and not to the circuit.

The stack hardly recovers from a disturbance at slow_cold. A pulse of 2 pA for 1 ms into VREF
(2 fC) raised VREF by 3.7 mV. VREF came back to 2.8 mV within 5 ms and was still 2.65 mV high
after 34 ms. In a run of 150 ms, S0 was still 127 uV high and stack positions 1 to 10 each
still dropped 0.2 mV more than before, 145 ms after the pulse. Steps of 1, 2 and 3 us gave
the same response, and so did ``method=trap``. At typical the same pulse raised VREF by
2.2 mV, and it was back to 0.41 mV after 10 ms. Every step's small error therefore stays on
the stack at slow_cold and adds up, and a longer step leaves a larger error.

Note that the hold breaks KCL in the simulated stack. 1 MOhm sense resistors were placed on
the channel side of every unit and bank, on P3's cascode, on Q3 and on every other device
terminal at VREF (balance dummies, MOS capacitor, load, the gates of the kill and of P3's
cascode, the top switch's gate and well), and the currents were averaged over 10 ms windows
(3 us steps). Before the pulse every node closes within 0.015 pA: P3 gives 22.752 pA, the top
position carries 22.724 pA and Q3 22.714 pA. From 25 to 35 ms after the pulse P3 still gives
22.752 pA, but the top position carries 22.823 pA, positions 11 and 10 carry 22.846 and
22.862 pA, and positions 9 to 1 and Q3 22.885 pA, while VREF moves less than 10 uV in each
window. About 0.07 pA thus appears at VREF and 0.06 pA more at S11, S10 and S9, from no
measured terminal. The hold was the same with ``reltol=1e-5`` (2.81 mV 24 ms after the pulse),
so the Newton tolerance does not cause it, and a bank of eight units fed alone by a current
source relaxes exactly as a single unit does (11 ms at slow_cold). The hold is therefore most
likely an artefact of how the device models are evaluated in the full stack, for example a unit
whose gate-side and channel-side currents differ, not a property of the circuit. It is not
resolved.

Measurements
------------

Each tail starts from a settled FAST state at slow_cold with ``.ic`` on every node, as the
sweeps do, and runs 180 ms with VDD and FAST constant. The options are the project's
(``gmin=1e-18 abstol=1e-17 chgtol=1e-17 reltol=1e-4 method=gear rshunt=1e16``) with the one
change listed. The wander is VREF peak to peak over the last third (60 ms). Every run is an
experiment deck with the header of the startup bench, in ngspice 45 on one thread, on
2026-12-25. CPU time and point counts are from ``rusage all``.

.. list-table:: FAST tails at slow_cold, one change each
   :header-rows: 1

   * - Change
     - Median step
     - Accepted
     - Rejected
     - Iterations
     - CPU
     - Wander
   * - none, maximum step 360 us as in the bench
     - 150 us
     - 1,138
     - 705
     - 4,550
     - 5.7 s
     - 1.44 mV
   * - maximum step 100 us
     - 100 us
     - 1,839
     - 93
     - 4,290
     - 6.7 s
     - 0.62 mV
   * - maximum step 30 us
     - 30 us
     - 6,006
     - 0
     - 13,138
     - 21.5 s
     - 0.28 mV
   * - maximum step 20 us
     - 20 us
     - 9,005
     - 0
     - 19,547
     - 29.1 s
     - 0.20 mV
   * - maximum step 10 us
     - 10 us
     - 18,005
     - 0
     - 38,821
     - 71.9 s
     - 0.14 mV
   * - ``reltol=3e-5``
     - 49 us
     - 3,466
     - 2,154
     - 23,787
     - 44.1 s
     - 0.85 mV
   * - ``reltol=1e-5``
     - 18 us
     - 9,449
     - 6,077
     - 156,218
     - 313 s
     - 0.51 mV
   * - ``trtol=1``
     - 25 us
     - 6,832
     - 4,343
     - 24,874
     - 49.4 s
     - 0.49 mV
   * - ``maxord=1``
     - 18 us
     - 8,714
     - 5,749
     - 32,350
     - 121 s
     - 0.78 mV
   * - ``chgtol=1e-18``
     - 151 us
     - 1,102
     - 649
     - 4,304
     - 8.0 s
     - 4.54 mV
   * - ``abstol=1e-18``
     - 148 us
     - 1,145
     - 681
     - 4,412
     - 7.4 s
     - 1.85 mV
   * - ``chgtol=1e-16``
     - 360 us
     - 522
     - 19
     - 2,357
     - 4.8 s
     - 1.34 mV, ending 9.8 mV high
   * - ``method=trap``
     - 360 us
     - 511
     - 2
     - 1,348
     - 2.1 s
     - 1.19 mV

Tighter tolerances shorten the step only through rejected steps, which cost more and leave
more wander than a maximum step of the same length. While the step sits at a long maximum,
VREF also drifts: the bench's own run rose 5 mV at 335 ms, and the ``chgtol=1e-18`` tail 3 mV
at 140 ms, each while its step stayed at 360 us.

At typical and fast_hot the effect is smaller. Tails of the startup bench's length from a
settled state gave:

.. list-table:: FAST tails at typical and fast_hot
   :header-rows: 1

   * - Corner, length
     - Maximum step
     - Accepted
     - Iterations
     - CPU
     - Wander
   * - typical, 60 ms
     - 60 us, as in the bench
     - 1,008
     - 2,014
     - 3.4 s
     - 0.20 mV
   * -
     - 10 us
     - 6,006
     - 12,010
     - 16.1 s
     - 0.07 mV
   * - fast_hot, 30 ms
     - 30 us, as in the bench
     - 1,008
     - 2,014
     - 2.5 s
     - 0.07 mV
   * -
     - 10 us
     - 3,007
     - 6,012
     - 9.7 s
     - 0.04 mV

None of these runs rejected a step.

Fix
---

The startup bench now takes a maximum step of a thousandth of the run but never more than
10 us, and the sweeps cap the step of every tight FAST run at 10 us. Coarse power-ups and sleep
runs keep their steps, because a settled sleep run already steps at about 2.5 us. The mode
bench keeps its steps too, because its slow_cold run does not finish within its 25 minutes
anyway. If you add a FAST run whose settled VREF is judged, give it the same 10 us maximum
step. The startup bench (``signoff sim signoff/restref.toml startup --corner CORNER --samples
0``, 2026-12-25) gave:

.. list-table:: Startup bench before and after
   :header-rows: 1

   * - Corner
     - Wall time
     - fast_ms
     - peak_pct
     - release_ms
     - oxide_max_v
     - Wander
   * - slow_cold, before
     - 20 s
     - no figure
     - no figure
     - no figure
     - no figure
     - 5.89 mV
   * - slow_cold, 10 us
     - 134 s
     - 116.4 ms
     - 0.0077 %
     - 9.29 ms
     - 0.053 V
     - 0.13 mV
   * - typical, before
     - 8 s
     - 12.40 ms
     - 0.0047 %
     - 0.81 ms
     - 0.057 V
     - 0.23 mV
   * - typical, 10 us
     - 26 s
     - 12.57 ms
     - 0.0037 %
     - 0.81 ms
     - 0.057 V
     - 0.08 mV
   * - fast_hot, before
     - 10 s
     - 2.42 ms
     - 0.0046 %
     - 0.017 ms
     - 0.129 V
     - 0.07 mV
   * - fast_hot, 10 us
     - 18 s
     - 2.42 ms
     - 0.0016 %
     - 0.017 ms
     - 0.129 V
     - 0.05 mV

Single FAST points of the tc sweep, run through the sweep's own chain (coarse power-up, then
tight runs judged against the 0.3 mV band) with the corner headers of the startup bench, gave:

.. list-table:: FAST sweep points before and after
   :header-rows: 1

   * - Point
     - Before
     - With the 10 us step
   * - slow_cold, 10 C, 1.6 V
     - not settled, 1.739 mV after five tight runs, 49 s
     - 0.907135 V, 0.049 mV in the first tight run, 86 s
   * - slow_cold, 70 C, 1.6 V
     - not run
     - 0.888380 V, 0.040 mV in the first tight run, 87 s
   * - slow_cold, 0 C, 3.3 V (line)
     - not run
     - 0.911610 V, 0.063 mV in the first tight run, 87 s
   * - typical, 70 C, 1.8 V
     - 0.977551 V, 0.237 mV, 14 s
     - 0.978150 V, 0.039 mV, 20 s
   * - fast_hot, 70 C, 3.3 V
     - 1.040585 V, 0.058 mV, 12 s
     - 1.040544 V, 0.022 mV, 15 s

The times are wall times of the whole point. A sleep point takes 2 to 20 minutes, so the sweeps
cost about the same as before. The tc sweep at typical with the 10 us step (``SWEEP_JOBS=2
signoff sim signoff/restref.toml tc --corner typical --samples 0``, 2026-12-25) took 8 minutes
9 seconds for its 16 points, two at a time, and gave ``tc.sleep_ppm`` = 47.07 ppm/C and
``tc.fast_ppm`` = 34.55 ppm/C, against 47.1 and 30.6 ppm/C in the whole run at b0022f2. Every
FAST point settled in its first tight run except 10 C, which needed a second (0.449 mV, then
0.157 mV). The line sweep at typical, run the same way, took 5 minutes 51 seconds for its 12
points and gave ``line.sleep_pct_per_v`` = 0.150 %/V and ``line.fast_pct_per_v`` = 0.167 %/V,
against 0.15 and 0.12 %/V in the whole run at b0022f2.

The settled FAST VREF itself moves with the step. At typical the bench ended at 0.978362 V
before and 0.978771 V after, which moves the 1 % point of fast_ms by 0.17 ms. At slow_cold the
tails above ended between 0.909355 V and 0.910709 V, and the bench at 0.908285 V. The typical point
at 70 C above moved 0.6 mV. A FAST VREF at slow_cold is therefore known to about 1 mV and one
at typical to a few tenths of a millivolt, whatever its wander over the last third, which is
why the FAST TC and line figures at typical moved with the new step although both sweeps'
sleep figures stayed.

The approach of VREF at slow_cold is not a clean exponential. With 10 us steps it rises in
steps, with a pause at 2 mV below its final value from about 145 to 160 ms, which looks like the
hold after the pulse above.
