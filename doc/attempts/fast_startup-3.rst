fast_startup, attempt 3: inject into G1
=======================================

A follower from VDD into G1 lets the core's own Q2 pull PG down, at a current that ML limits,
so the mirrors never run far above their final current and VREF rises from below in both modes
(``doc/notes/start-up-overshoot.rst``).

Run: ``signoff sim signoff/restref.toml startup --corner typical`` with this version's netlists.

Result: 21.2 ms at typical, with no overshoot (``peak_pct`` 0) and 0.098 V across the worst
thin oxide. The injection phase lasts about 3 ms in FAST, and VREF then rises with the stack's
own charge.

Why 2 ms is out of reach as built: in FAST each stack position holds nine units, about 3.3 pF
at ``pre_layout=0``, and the positions are in series, so charging the stack to one ΔVBE a
position takes about 0.18 pC through P3, and VREF's own 0.1 pF load, balance dummies and MOS
capacitor take about 0.4 pC more at 1 V. P3 supplies 136 pA in FAST at typical and about 23 pA at
slow_cold, which is 4 ms and 26 ms of charging at the final current, by hand estimate. Meeting
2 ms needs a preset of VREF and every stack node by the start-up, which is not built.
