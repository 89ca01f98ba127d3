# restref

restref is a nanowatt bandgap voltage reference for the always-on domain of an IoT sensor node on IHP SG13G2. Every branch current is the gate tunnelling current of thin-oxide sg13_lv PMOS devices whose source, drain and n-well are tied together (leakage units). ML, twelve leakage units, sits across the ΔVBE of a 1:8 npn13G2 pair and sets a PTAT current of about 180 pA at typical. A twelfth of that current flows through twelve more units, one at each stack position at ML's current density, above Q3, six npn13G2 units, so Vref = VBE3 + 12·ΔVBE. Half the units of Q1 and of Q2 take their base from C1 and half from X, so the two branches share the base current equally and Q1 and Q2 run at equal collector currents whatever the β. A FAST pin switches in ×8 banks beside ML, every stack unit, Q1, Q2 and Q3, which raises every current ninefold at unchanged current density. At power-up the start-up pulls the mirror gate PG at about ten times the core's current and lets go once a detector sees the mirror at about half its final current.

```
VDD ──┬────────────┬──────────────┬────────────── start-up: pulls PG, lifts G1, senses VREF
     P1           P2 (diode)     P3 (1/12)        mode buffer: FAST → FASTH, FASTL
      │G1          │PG            │VREF ── MOS cap ── VSS
     N1 (diode)   N2 (gate G1)   12 units ║ 12 banks of 8
      │C1          │X             │S0
     Q1 ×24       Q2 ×192        Q3 ×6 ║ bank Nx=8
  (bases C1, X)    │E2            │
      │           ML ×12 ║ bank   │
VSS ──┴────────────┴──────────────┴───────────────
```

## Results at the typical corner

Figures come from the schematic, simulated with the kit's junction areas and the estimated wire loads of `spice/restref_wires.sp`. Every leakage unit sets `pre_layout=0`, so it carries the current that the extraction gives it. The Verilog-A model is not built yet. Every figure comes from the whole sign-off run (`signoff run signoff/restref.toml`, through `bash .ci/run` in a clean clone with an empty HOME) of 2026-12-25 at commit 3590a67, which ended `SIGNOFF OPEN` with every open item in `signoff/pending`.

| Figure | Typical | Other corners | Limit |
|---|---|---|---|
| Vref after sleep power-up | 0.9819 V | 1.0289 V fast_hot, 0.9484 V slow_cold | 0.95 to 1.15 V (typical), 0.90 to 1.20 V |
| Vref spread, 30 samples | σ/μ = 0.74 % | | 1 % |
| Sleep settling to 1 % | 49.3 ms | 8.8 ms fast_hot, 259 ms slow_cold | printed |
| Start-up lets go of PG | 0.87 ms | 0.060 ms fast_hot, 8.0 ms slow_cold | printed |
| Vref peak above its settled value | 0.001 % | 0.038 % fast_hot, 0.008 % slow_cold | 1 % (project row) |
| Sleep supply power at 1.8 V | 0.745 nW | | 3 nW (1 nW stretch) |
| Sleep TC, 0 to 70 C | 29.1 ppm/C | 195.6 ppm/C fast_hot, 136.7 ppm/C slow_cold | 80 ppm/C (40 ppm/C stretch), met at typical without n-well leakage, which the kit's models and extraction leave out. With the stand-in well diodes the sleep VREF collapses at typical and 70 C (`well_diode` in `signoff/pending`). |
| FAST TC, 0 to 70 C | 15.7 ppm/C | 148.2 ppm/C fast_hot, 208.6 ppm/C slow_cold | printed |
| Line sensitivity, sleep and FAST | 0.19 and 0.18 %/V | 0.42 and 0.42 %/V fast_hot, 0.14 and 0.09 %/V slow_cold | 0.5 %/V |
| DC PSRR, sleep | −59.7 dB | −38.0 dB fast_hot, −42.1 dB slow_cold | printed |
| FAST power-up to 1 % | 12.3 ms | 3.02 ms fast_hot, 81.5 ms slow_cold. Above about 2.5 V with typical and slow transistors the start-up lets go before the core runs, VREF falls back, and the power-up fails the row by far more than these figures. | 2 ms, out of reach at typical and slow_cold |
| FAST power-up peak | 0.007 % | 0.003 % fast_hot, 0.007 % slow_cold | 1 % (project row) |
| Largest voltage across the oxide of a core leakage unit (the start-up's reference unit is not in the figure) | 0.058 V | 0.136 V fast_hot, 0.066 V slow_cold | 1.1 V |
| Mode shift | 0.25 % | 0.03 % fast_hot, 0.31 % slow_cold | 0.5 % |
| Q1 against Q2 collector current, sleep and FAST | +0.01 and −0.01 % | +0.41 and +0.34 % fast_hot, +0.07 and −0.07 % slow_cold | ±0.5 % (project rows) |
| Stack unit against ML unit current, sleep and FAST | −0.61 and −0.86 % | +0.55 and −0.06 % fast_hot, −1.60 and −2.90 % slow_cold | ±0.5 % (project rows), not met |
| VREF after a sleep-to-FAST edge | falls 373 mV, back within 1 % in 10.4 ms | 391 mV and 1.84 ms fast_hot, 252 mV and 39.8 ms slow_cold | 50 mV and 2 ms (project rows), not met |
| VREF after a FAST-to-sleep edge | rises 390 mV, back within 1 % in 46.0 ms | 432 mV and 8.5 ms fast_hot, 249 mV and 212 ms slow_cold | 50 mV and 50 ms (project rows), not met |
| VREF after a 100 us dip to 0.5 V | −0.061 mV | +0.059 mV fast_hot, −0.012 mV slow_cold | ±1 mV (project row) |

Half the units of Q1, Q2 and their banks take their base from C1 and half from X, so P1 and P2 each feed half of every base current and Q1 and Q2 run at equal collector currents at any β. The stack then runs below ML's density by half the difference of the two base currents, which is the larger at slow_cold (`doc/notes/base-current.rst`). Q3's bank has five Nx = 8 units where six would keep Q3's density, so VBE3 rises in FAST by about as much as the banks' own β lowers the stack there, and the two modes agree within the mode-shift row at every corner.

Every transient row gives a figure at slow_cold. The tc and line sweeps there run whole since their judged FAST runs step at 10 us at most (note "Settled FAST VREF wanders with the step"), and that step sets the settled FAST level only to about 0.5 mV (note "Tolerances of settled transients"). At slow_cold the FAST power-up of the startup bench holds VREF at 0.9465 V from 150 to 400 ms and then rises 2.3 mV before 480 ms, which is not explained, so the deck runs 120 ms scaled, 720 ms there. A settled sleep VREF at slow_cold is not known better than about 1 mV, which is the brownout row's whole window.

The mode and brownout benches (`benches/edges.py`) run each edge from a settled state. The mode bench powers up in FAST at a coarse charge tolerance and settles in tight runs, crosses the FAST-to-sleep edge in a tight run that keeps every timepoint, follows the recovery coarse and settles sleep in tight runs. It holds sleep until 200 ms (typical) after the edge, because the off banks' floating nodes still discharge and a shorter sleep makes the dip after the next edge smaller, and then crosses the sleep-to-FAST edge and settles FAST in tight runs. The brownout bench settles sleep the same way, crosses the dip in a tight run and settles again after a coarse recovery. Only the tight runs are judged, each until VREF moves less than 0.3 mV over a run's last third and passes the 0.1 % check since the edge. Settled VREF values still differ by up to about 1.5 mV between runs of other histories at slow_cold, so the mode shift carries up to about 0.15 % and the restart about 0.3 mV of numerical spread. The supply source of the dip run carries a 1 GOhm load, without which the run stopped with a timestep too small at slow_cold (note "Timestep too small in the supply dip"). The vref and power decks power up at a coarse charge tolerance and switch to the project's options for the last 40 % of their run, which the post judges (`doc/notes/tolerances.rst`).

The start-up pulls PG at about ten times the core's current and lets go at about half the mirror's final current, so VREF rises from below in both modes (`doc/notes/start-up-slew.rst`, `doc/notes/start-up-overshoot.rst`). The drawn core of `layout/` predates the present circuit and no longer matches it; `layout/leakage_units.py` draws the leakage units in eight long fingers for the next drawing (`doc/notes/long-fingers.rst`). What is not met, and why, is in `signoff/pending` and the notes under `doc/notes/`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 3.3 V, always on |
| VSS | ground | substrate and ground |
| FAST | input | CMOS level on VDD, high selects FAST mode, must be driven |
| VREF | output | about 0.98 V, drives thick-oxide (sg13_hv) MOS gates only (0.1 pF in the testbenches). A thin-oxide gate's tunnelling current is a DC load that the sleep branch cannot supply. |

## Set-up

You need the tools of this machine's image: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and the `signoff` command, which is the project's sign-off. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Two commands do all the set-up and work on a fresh machine:

| What | Command |
|---|---|
| main job: Vref, sleep power and TC at the typical corner | `make typical` |
| tests, then the whole sign-off run, then the pending list | `make check` |

Both install the Python packages they use, with pinned versions (numpy, scipy, matplotlib, pytest, spicelib, klayout). CI runs `bash .ci/run`, which checks for the tools and calls `make check`.

`make typical` runs its three benches side by side and exits 1 while a row it prints is missed. Every point of the tc sweep is a power-up of its own, run side by side, one ngspice run a core, and each point powers up at a coarse charge tolerance and is judged on a tight run from that state (`doc/notes/tolerances.rst`). In a clean clone with an empty HOME on 2026-12-26 at commit 8e2d9f2, `make typical` took 2 minutes 5 seconds and 15.8 core-minutes of CPU (`/usr/bin/time`, user plus system) on an otherwise idle 8-core machine and exited 0.

CI is long, because every transient row runs whole at slow_cold, where every branch current is a sixth of typical. Each tight sleep run of 300 ms there costs about 10 to 15 minutes of one core, and the tc, line, psrr, mode and brownout benches need about twenty of them. Every step also pays about two and a half times for the 216 separate npn13G2 instances of Q1 and Q2, which the samples row needs, because the sign-off gives samples and corner runs the same cells (`doc/notes/transient-cost.rst`). The whole `bash .ci/run` in a clean clone with an empty HOME at commit 3590a67 took 59 minutes 26 seconds on an otherwise idle 8-core machine and ended `SIGNOFF OPEN` with the planted fault caught. The same run at commit 99dafab took 88 minutes 34 seconds and 556 core-minutes of CPU (`/usr/bin/time`, user plus system), more than twice the 240 core-minutes of a 2-core machine in 120 minutes, and ended `SIGNOFF OPEN` with the planted fault caught, but the slow_cold psrr bench reached its 50-minute limit there and gave no figure. The same run at commit 8e2d9f2 took 64 minutes 45 seconds and 393 core-minutes, still above the 240, ended `SIGNOFF OPEN` with the planted fault caught, and the slow_cold psrr bench gave its figure (`ci_time` in `signoff/pending`). The sign-off starts its benches in the order of its rows, so the slow_cold psrr and brownout benches, the last to start, set that time.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one block a file: `restref_core` (which includes the output stack, `restref_stack`), `restref_startup`, `restref_modebuf`, the top `restref`, the Q1 and Q2 arrays typed out by `scripts/gen_arrays.py`, and the estimated wire loads |
| `benches/` | ngspice decks `vref`, `power` and `startup`, their figures in `post.py`, the sweeps `tc`, `line` and `psrr` in `sweep.py`, in which every point is a power-up of its own, and the `mode` and `brownout` benches in `edges.py`, which run each edge from a settled state |
| `restref_measure/` | the measurement code that the benches call |
| `fit/` | characterisation of the leakage unit and the npn13G2 (`make fit`) |
| `layout/` | `restref_core.py`, which draws the matched core from the kit's PCells, its configuration `restref_core.toml` and guide, and `rules.py`, the project's own measurement of the kit's LU.b and wide-metal spacing rules on a GDS |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table, the notes on design failures and the recorded attempts at unmet rows |
| `tests/` | pytest tests, with the inputs they use in `tests/cases/`, and the planted faults in `tests/faults/` |

## Make targets

| Target | What it does |
|---|---|
| `make fit` | sweeps the leakage unit and the npn13G2 at three corners and writes `fit/leakage_report.txt` and `fit/leakage_fit.png` |
| `make netlists` | types out `spice/restref_arrays.sp` |
| `make test` | checks the generated arrays and runs the pytest tests |
| `make bench BENCH=tc CORNER=slow_cold` | runs one bench at one corner |
| `make signoff` | `signoff run signoff/restref.toml`, whole |
| `make layout` | draws the matched core into `build/layout/restref_core.gds` and `doc/restref_core_layout.png` |
| `make drawn` | DRC, LVS and extraction of the drawn core, then `layout/rules.py` on it |
| `make rules GDS=file.gds` | measures LU.b and the wide-metal spacing rule on a layout |
| `make spread` | each device group's share of the VREF mismatch spread, from one-sigma shifts of the kit's mismatch parameters at typical (`scripts/spread_shares.py`) |
| `make welldiode` | the tc bench at typical and fast_hot with the stand-in n-well diodes of `spice/restref_wells.sp` (`layout/restref_welldiode.toml`), which no other target or LVS sees |
