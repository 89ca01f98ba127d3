tc_sleep, attempt 3: crossed bases, Q3 as six units
=================================================

The base current left Q1 up to 11 % below Q2's collector current and the stack up to 8 % below
ML's density at slow_cold, and both errors shrink as β rises with temperature, so they added a
slope of their own that differed between the corners. Half the units of Q1, Q2 and their banks
now take their base from C1 and half from X, which removes the first error at every corner and
cuts the second to half the difference of the two base currents (``doc/notes/base-current.rst``).
ΔVBE then overcompensated VBE3 at typical, so Q3 went from two units to six, a third of the
density, which steepens VBE3 by about VT·ln 3.

Run: the whole sign-off run (``signoff run signoff/restref.toml``) on 2026-12-25 at commit
acbb37c, Q3's bank still of six units.

.. list-table:: Box-method TC over 0 to 70 C
   :header-rows: 1

   * - Corner
     - Sleep
     - FAST
     - Sleep VREF at 0 and 70 C
   * - typical
     - 29.8 ppm/C
     - 23.1 ppm/C
     - 0.9823 and 0.9839 V
   * - fast_hot
     - 196.5 ppm/C
     - 134.1 ppm/C
     - 1.0149 and 1.0290 V
   * - slow_cold
     - 136.6 ppm/C
     - 226.5 ppm/C
     - 0.9483 and 0.9393 V

Result: typical meets 80 ppm/C and the 40 ppm/C stretch, and both extreme corners improve
(233.4 and 255.9 ppm/C before), but neither meets the row. With Q3's bank of five units, which
moves FAST alone (the whole run at commit 3590a67), sleep gave 29.1, 195.6 and 136.7 ppm/C and
FAST 15.7, 148.2 and 208.6 ppm/C at typical, fast_hot and slow_cold.

Analysis. At typical the FAST VREF falls about 23 uV/C. At fast_hot it rises almost linearly by
137 uV/C, and at slow_cold it falls by 207 uV/C. Of that fall, 5.6 mV come in the last 10 C,
far more than the 0.5 mV or so to which a settled FAST level is known there, and that step is not
explained. So the corners add about +160 uV/C and −184 uV/C to the typical slope. The oxide and HBT corners alone move VBE3 by VT·ln(4.11/1.26) and VT·ln(0.243/0.74)
against a ratio-set ΔVBE, about +102 and −96 uV/C at these levels, which is the larger part. The
rest is not separated; the sign of each remainder follows the corner's current, as the well and
junction leakages in sleep and the banks' β in FAST would. The sleep curve at fast_hot adds about
4 mV between 50 and 70 C on top of the FAST slope, the leakage that only sleep sees.

No block of this architecture tracks the oxide corner, so no centring at typical brings both
extremes under 80 ppm/C: a slope that cancels +160 uV/C at fast_hot doubles the fall at
slow_cold. A one-point trim of VREF at 27 C would remove most of the corner term, and is later
work.
