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
