Start-up slewed PG at the core's current
========================================

The start-up carries PG, the gate of the P1 and P2 mirror, from VDD to just above its operating
point with a current well above the core's, and then lets the core finish. It contains three
parts:

- A reference current from G1 through one small thin-oxide tunnelling unit into a long hv
  NMOS diode (Q). It is enabled by SU, the node that the kick capacitor lifts at power-up, and it
  follows the core's current over the corners, because the core's current is set by the same
  tunnelling law in ML.
- A pull from PG, a short hv NMOS that copies the reference about 500 times, in series with a
  small hv PMOS gated by D.
- A detector, a small hv PMOS on PG that copies the mirror current into D against a sink equal to
  the reference. Once the mirror reaches about half its final current, D rises to VDD and the
  pull stops.

PG is therefore left above its operating point, and the core carries it the rest of the way
from below its final current, so VREF still rises from below. The injector into G1 and the kill
from VREF work as before.

Cause
-----

The earlier start-up only lifted G1, so PG was pulled down by the core's own Q2, at a current
that ML limits. At slow_cold that is about 16 pA against the 27 pF on PG, because the injector
is weak at 0 C and holds G1 at only 0.78 V. PG fell at under 1 mV/ms, and the sleep power-up
spent its first 250 ms slewing PG before VREF moved. A pull on PG must still stop above the
operating point, since every millivolt of PG below it is 2.5 % of mirror current, which P3 puts
onto VREF for as long as the slow stack needs to discharge it (see Start-up drove VREF to VDD).
The kill from VREF cannot time that stop, because VREF follows the stack with a time constant
of about 10 ms at typical.

Fix
---

The pull now stops on the mirror current itself, through the detector on D. The reference from
G1 leaves the unit at most G1 less a VGS (0.88 V at fast_hot), within the 1.1 V that a
thin-oxide device may see. The supply ramp turns the detector on while PG lags VDD, so D starts
high and the pull only begins once the sink has pulled D down, after about 4 ms at slow_cold.
When you resize P2 or ML, scale the detector with P2 and the reference unit with ML, so that the
pull still stops at about half the final current. The time at which the pull falls below a
hundredth of its peak is printed as ``release_ms`` by the vref and startup benches (rows
``sleep_release`` and ``fast_release``).

The table gives the probes of a slow_cold sleep power-up (ss, 1.6 V, 0 C) before and after the
change. Each column pair comes from an experiment deck with the vref bench's netlist, options
gmin=1e-18 abstol=1e-16 chgtol=1e-15 reltol=1e-4 method=gear rshunt=1e16, a maximum step of
4 ms and 1.32 s of run, on 2026-12-25 (runs s0 and s1). With these options VREF still wanders by
about 7 mV after settling, so the times give its first crossing.

.. list-table::
   :header-rows: 1

   * - Time
     - PG before
     - PG after
     - G1 before
     - G1 after
     - SU before
     - SU after
     - VREF before
     - VREF after
   * - 1 ms
     - 1.579 V
     - 1.580 V
     - 0.750 V
     - 0.700 V
     - 1.459 V
     - 1.398 V
     - 0.130 V
     - 0.130 V
   * - 10 ms
     - 1.570 V
     - 1.180 V
     - 0.782 V
     - 0.780 V
     - 1.459 V
     - 1.398 V
     - 0.114 V
     - 0.114 V
   * - 100 ms
     - 1.417 V
     - 1.154 V
     - 0.782 V
     - 0.869 V
     - 1.455 V
     - 0 V
     - 0.085 V
     - 0.691 V
   * - 200 ms
     - 1.246 V
     - 1.154 V
     - 0.786 V
     - 0.869 V
     - 1.451 V
     - 0 V
     - 0.092 V
     - 0.895 V
   * - 300 ms
     - 1.156 V
     - 1.154 V
     - 0.865 V
     - 0.869 V
     - 0 V
     - 0 V
     - 0.540 V
     - 0.922 V
   * - 400 ms
     - 1.154 V
     - 1.154 V
     - 0.869 V
     - 0.869 V
     - 0 V
     - 0 V
     - 0.869 V
     - 0.929 V

After the change the pull carries PG from 1.58 V to 1.18 V between 3 and 8 ms at 0.5 to 2.8 nA,
against the core's 16 pA, and lets go at 8.4 ms with the mirror at half its final 30 pA. The core
then takes PG the last 26 mV in about 100 ms. VREF first reaches half its final value at 64 ms
instead of 290 ms, and 99 % of it at 282 ms instead of 512 ms. The rest of the time is the stack,
which settles with a time constant of about 55 ms at slow_cold. Each run took about 270 s of one
core (about 7,700 accepted and 2,400 rejected timepoints, 255,000 iterations). Note that a FAST
power-up at slow_cold with chgtol=1e-15 stopped at 4.2 ms with a timestep too small on Q1, and
ran with chgtol=1e-16.

The project benches, run with ``signoff sim`` at the project's options on 2026-12-25, give the
figures below before (commit 4a6c712) and after the change.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Before
     - After
   * - vref, typical
     - ``settle_ms``, ``peak_pct``, ``release_ms``
     - 59.0 ms, 0.017 %
     - 48.2 ms, 0.009 %, 0.90 ms
   * - startup, typical
     - ``fast_ms``, ``peak_pct``, ``release_ms``
     - 13.8 ms, 0.030 %
     - 12.6 ms, 0.036 %, 0.81 ms
   * - startup, fast_hot
     - ``fast_ms``, ``peak_pct``, ``release_ms``
     - 2.61 ms, 0.016 %
     - 2.38 ms, 0.042 %, 0.017 ms

At fast_hot the core starts during the supply ramp, so the pull lets go within 0.05 ms, and the
sleep power-up there settles in 8.5 ms with a peak of 0.004 %. Note that the supply ramp couples
Q up through the gate of the reference unit, so the pull draws up to 0.3 uA for about 10 us at
fast_hot (18 nA at 0.1 ms at typical) before the detector can act. None of these power-ups
overshoots from it. After a 100 us dip to 0.5 V at
typical, VREF returns from below to within 0.075 mV of its value before the dip, and the sleep
power at typical stays 0.707 nW, as before, because the start-up carries femtoamperes there once
released. At fast_hot the drain junction of the stop device leaks 2.6 pA from its well at VDD
through the pull.

At the project's options the vref bench at slow_cold took 38 minutes of one core after the
change. It settles in 270 ms with a peak of 0.024 % and lets go at 8.4 ms, and its VREF follows
run s1 within 2 mV from 50 ms on. The run before the change was not repeated at these options.

The startup bench at slow_cold gives no figures, before or after, because VREF still moves by
1.5 mV (before) and 1.7 mV (after) peak to peak over the last 150 ms of its 450 ms run, against
a band of 0.93 mV. In that run the pull lets go at 9.3 ms, and VREF first comes within 1 % of
its last value at 119 ms instead of 158 ms.
