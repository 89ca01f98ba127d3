FAST power-up misses 2 ms
=========================

Every leakage unit is its own RC (1.1 ms at tt, 27 C; 5.5 ms at ss, 0 C), and a unit that
starts away from its final voltage returns with that time constant whatever its current. A
FAST power-up therefore reaches 1 % in 2 ms only if the start-up leaves VREF and every stack
node within a few percent of their final values.

Attempts at the typical corner, each from ``signoff sim signoff/restref.toml startup --corner
typical``:

.. list-table::
   :header-rows: 1

   * - Start-up
     - fast_ms
   * - injector of one 0.5/10 um sg13_hv NMOS on PG
     - 11.4 ms
   * - injector of two 0.3/10 um devices in series, so it kicks less and VREF overshoots less
     - 5.7 ms

The row stays in ``signoff/pending`` with its figure. A preset of the stack nodes, or a start-up
that hands over to the core before VREF overshoots, is the next thing to try.
