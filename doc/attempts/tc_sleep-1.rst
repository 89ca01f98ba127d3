tc_sleep, attempt 1: cascodes under P1 and P3
=============================================

The sleep VREF rose 13.7 mV from 27 to 70 C at typical and depended on the supply at fast_hot,
because P1's and P3's lowest devices leaked from their drains into G1 and VREF
(``doc/notes/mirror-leakage.rst``). A 1/1 um hv PMOS cascode under each takes the drain-to-gate
voltage off them: P1's is gated from S10, P3's is a diode from VREF.

Runs: ``signoff sim signoff/restref.toml tc --corner typical`` and ``--corner fast_hot`` on
2026-12-24, every point a power-up of its own.

Result: 66.9 ppm/C at typical (196.1 before), which meets 80 ppm/C but not the 40 ppm/C
stretch; 317.1 ppm/C at fast_hot (1087 before). slow_cold was not run, since its sleep power-up
does not finish within the bench's time. At fast_hot the sleep VREF now climbs steadily from
1.0360 V at 0 C to 1.0591 V at 70 C, and FAST climbs from 1.0351 to 1.0509 V (217 ppm/C). So about
two thirds of what is left is the balance of VBE3 and the stack's ΔVBE at the ff corner, where the
units carry about three times the typical current, and the last 100 ppm/C is leakage that only
sleep sees.
