Start-up drove VREF to VDD
==========================

The first start-up pulled PG down with an sg13_hv NMOS injector gated by SU, the node that the
kick capacitor lifts with the supply ramp, and released when VREF turned the kill device on. The
injector pulled about 1.3 uA from PG, so PG fell to about 1.16 V within 20 us, every mirror
carried microamperes, and VREF reached VDD within 0.1 ms. PG carries about 27 pF of mirror gate,
and once released it returned only with the mirror's own current, so P3 went on overdriving VREF
for milliseconds, and the stack then took tens of milliseconds to discharge it.

Runs of a sleep and a FAST power-up at typical, each 2 to 60 ms long from the experiment decks of
the same netlists, gave:

.. list-table::
   :header-rows: 1

   * - Start-up
     - Sleep power-up
     - FAST power-up
   * - injector on PG, kill from VREF (first cut)
     - VREF 1.79 V at 0.1 ms
     - VREF 1.80 V at 0.3 ms, and the core then stopped, with VREF at 0.30 V after 30 ms
   * - injector on PG, kill from G1 as well
     - VREF 1.80 V at 0.13 ms
     - no overshoot, but an initial timepoint that failed at 70 C
   * - injector on PG at a quarter of the current, kill from G1
     - VREF 1.79 V at 0.7 ms
     - the core did not start
   * - follower from VDD into G1, kill from VREF
     - no overshoot, 0.82 V and rising at 60 ms
     - no overshoot, 0.97 V at 30 ms

The last is the design. The follower lifts G1, so N1 and Q1 conduct and the core's own Q2 pulls
PG down at a current that ML limits. The mirrors therefore never run far above their final
current, and VREF rises from below. The follower is a source follower from SU, so it stops by
itself once G1 is a threshold below SU, and the kill from VREF ends it for good.

The price was time. The core pulls PG down at no more than about its own current, so a sleep
power-up spent about 15 ms at typical and about 250 ms at slow_cold before VREF moved. The
follower and the kill are kept, and a pull on PG that stops on the mirror current now carries PG
to just above its operating point (see Start-up slewed PG at the core's current). The vref and
startup benches print the peak of VREF above its settled value (``peak_pct``), and the
``vref_peak`` and ``fast_peak`` rows hold it under 1 %.
