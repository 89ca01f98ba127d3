fast_startup, attempt 2: end the kick when the core conducts
============================================================

A second kill device on SU, gated from G1, ends the injection as soon as P1 conducts. G1 rises
about four times faster than P3 charges VREF, so the kick should end before VREF passes its
final value, and the power-up should be set by the stack's own charging.

Run: an experiment deck of the FAST power-up at typical with the netlists of this version
(banks with ``m``, long E2, X and C1 switches, ``pre_layout=0``), 30 ms, and the same at
slow_cold and fast_hot.

Result at typical: no overshoot, but VREF crossed 0.960 V (1 % below its 0.9698 V final value)
only after about 24 ms. The core's current first rose to 450 pA, then sagged to about 100 pA
between 1 and 9 ms while ML's capacitance discharged, and only then grew to its 544 pA FAST
value. At slow_cold VREF reached 0.913 V at 3.7 ms and then fell to 0.64 V by 40 ms, and at
fast_hot the first timepoint failed. The sleep power-up still went to VDD. Not kept.
