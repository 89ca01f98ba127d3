tc_sleep, attempt 2: three times the branch current, Q3 at half the density
===========================================================================

The core's current was tripled (ML twelve units, P3 a twelfth of P2), which shortens every
power-up and cuts each base-current error by about the square root of three. With the errors
smaller, ΔVBE grew, and the sleep VREF at typical rose with temperature: 93.7 ppm/C (FAST
42.3 ppm/C) in ``signoff sim signoff/restref.toml tc --corner typical`` at commit 4a6c712. Two Q3
units in place of one steepen VBE3 by VT·ln 2, about 60 uV/C, against it.

Run: ``SWEEP_JOBS=4 signoff sim signoff/restref.toml tc --corner typical --samples 0`` on
2026-12-25 at commit d95d038.

Result at typical: 49.4 ppm/C in sleep, which meets 80 ppm/C but not the 40 ppm/C stretch,
and 30.6 ppm/C in FAST. The sleep VREF is flat within 1.0 mV from 10 to 50 C and rises 2.5 mV
from 60 to 70 C, where the leakage that only sleep sees grows. VREF at 27 C falls by about
18 mV, to 0.980 V.

At fast_hot the same commit gives 233.5 ppm/C in sleep and 175.7 ppm/C in FAST
(``signoff sim signoff/restref.toml tc --corner fast_hot``, 2026-12-25). The FAST VREF rises
almost linearly, from 1.0279 V at 0 C to 1.0406 V at 70 C, so against typical's 30.6 ppm/C the
corner adds about 145 ppm/C. The oxide and HBT corners alone should add about +104 ppm/C through
VBE3 (VT·ln(4.11/1.26)), which the stack's ratio-set ΔVBE does not follow. The rest is not
separated yet: at fast_hot Q1 runs 1.9 % below Q2 and the stack 0.6 to 1.2 % below ML, against
5.0 % and 3.1 % at typical, so the base-current errors, which shrink as β rises with
temperature, add a PTAT term of their own that differs between the corners. The sleep curve
adds 58 ppm/C more, most of it above 50 C, from the leakage that only sleep sees. slow_cold gives
no figure, because the sweep's FAST points there wander about 1.7 mV and do not settle to its
0.3 mV band. Expected at slow_cold from the oxide term alone: about −98 ppm/C.

The whole sign-off run of 2026-12-25 at commit b0022f2, whose sweeps judge a shorter tight part
of each point, gave 47.1 ppm/C at typical and 232.9 ppm/C at fast_hot in sleep, with the same
FAST figures.

The tc sweep at slow_cold ran whole for the first time once the judged FAST runs stepped at
10 us at most (``SWEEP_JOBS=4 signoff sim signoff/restref.toml tc --corner slow_cold
--samples 0`` on 2026-12-25 at commit ce497cb, 31 minutes). It gave 253.2 ppm/C in sleep and
350.4 ppm/C in FAST. The FAST VREF falls almost linearly from 0.9104 V at 0 C to 0.8884 V at
70 C, about −310 uV/C, against the −96 ppm/C (about −87 uV/C) that the oxide and HBT corners
alone should give through VBE3. The sleep VREF falls from 0.9122 V at 0 C to 0.8974 V at 60 C and
rises to 0.9014 V at 70 C. The rest of the slope is not separated. At slow_cold Q1 runs 11 % below
Q2 and the stack 7 to 8 % below ML at the corner's own 0 C (``doc/notes/base-current.rst``), so
the base-current errors are the first suspect.
