Mode edges disturb VREF
=======================

Leaving FAST, the stack banks open at once and the stack keeps only a ninth of its
conductance, while P3 still carries its FAST current. PG carries about 27 pF and follows the
core's current only with the mirror's own pole (about 15 ms in sleep at typical), so P3 goes on
feeding the FAST current into a sleep stack and VREF rises to VDD within a millisecond. In an
experiment deck at typical (FAST power-up, sleep from 30 ms), VREF read 1.795 V at 31 ms,
1.270 V at 50 ms, 1.002 V at 80 ms and 0.980 V at 100 ms.

Entering FAST, each bank's gate joins its position at zero bias, so the charge of every unit
is shared with eight times its capacitance and VREF dips before it recovers with the FAST
output time constant.

The mode bench prints both disturbances and the ``mode_*`` rows limit them. The design does not
meet them yet. A fix must move PG with the mode, for example by switching a share of P2 and P3
together with the banks, or must delay the stack banks until the core has settled, and each
needs a new review of the mirror's matching.
