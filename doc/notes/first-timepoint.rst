First timepoint fails at 70 C
=============================

With the balance dummies and banks as single npn13G2 instances with ``m``, the transient's
first timepoint failed at 70 C with "Timestep too small; initial timepoint" on a node of Q1,
Q2 or a dummy, at every process corner. The same netlist ran at 27 and 50 C, and it ran at 70 C
with every ``m`` instance written out as separate devices.

Every deck now carries two changes:

- ``rshunt=1e16`` puts 0.1 fA/V from every node to ground. At 1 V this is under 1e-5 of the
  sleep stack current, far below the 0.3 mV settled band, and it gives the floating nodes a DC
  path at the first timepoint. This alone cleared the failure at fast_hot in both modes.
- The first step of every ``.tran`` is 10 us, with the longer print step given as the maximum
  step. Without ``rshunt``, a sleep power-up at 70 C with a 0.6 ms step failed and the same deck
  with a 10 us step ran, so the short first step is kept as a second guard.
