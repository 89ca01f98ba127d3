No operating point for the whole reference
==========================================

ngspice finds no operating point for the full reference at any corner. Dynamic gmin stepping,
true gmin stepping and source stepping all fail, even when every node is given a nodeset taken
from a settled transient. The transient fallback then converges into a state with VREF at VDD.
The cause is that many nodes are held only by femtosiemens (off banks, floating HBT collectors,
the stack) against millisiemens elsewhere, so the DC matrix is near singular at gmin = 1e-18.

The fix is to take every figure from transients. The vref, power, startup and mode benches are
power-up transients. The tc, line and psrr benches (``benches/sweep.py``) settle one transient
and start each later point from its final node voltages, held by ``.ic`` for the first
operating point and then released. Without ``uic`` the devices' inner nodes are solved, which a
``uic`` start set to zero and which stopped ngspice at its first timepoint.

The smallest case that fails is one leakage unit alone: an sg13_lv_pmos of 520 um with source,
drain and well held at 0.1 V and its gate fed from a current source. Its ``.op`` at typical gave:

.. list-table::
   :header-rows: 1

   * - abstol
     - Gate current
     - Result
   * - 1e-17
     - 0
     - both gmin steppings fail
   * - 1e-17
     - 1 fA
     - both gmin steppings fail
   * - 1e-16
     - 0
     - converges, gate at 0.09999586 V
   * - 1e-16
     - 1 fA
     - both gmin steppings fail

A floating gate held only by its own tunnelling current is therefore enough to stop Newton at
the tolerances that the picoampere branches need, and the reference has dozens of such nodes.
