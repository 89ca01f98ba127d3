# restref

restref is a nanowatt bandgap voltage reference for the always-on domain of an IoT sensor node on IHP SG13G2. Every branch current is the gate tunnelling current of thin-oxide sg13_lv PMOS devices whose source, drain and n-well are tied together (leakage units). One leakage device, ML, sits across the ΔVBE of a 1:8 npn13G2 pair and sets a PTAT current of about 60 pA at typical. A quarter of that current flows through twelve copies of ML's unit above a third npn13G2, Q3, so Vref = VBE3 + 12·ΔVBE. A FAST pin switches in ×8 banks beside ML, every stack unit, Q1, Q2 and Q3, which raises every current ninefold at unchanged current density.

```
VDD ──┬────────────┬──────────────┬────────────── start-up: lifts G1, senses VREF
     P1           P2 (diode)     P3 (1/4)         mode buffer: FAST → FASTH, FASTL
      │G1          │PG            │VREF ── MOS cap ── VSS
     N1 (diode)   N2 (gate G1)   12 units ║ 12 banks of 8
      │C1          │X             │S0
     Q1 ×24       Q2 ×192        Q3 ×1 ║ bank Nx=8
    (C=B)         │E2             │
      │           ML ║ bank       │
VSS ──┴────────────┴──────────────┴───────────────
```

## Results at the typical corner

Figures come from the schematic, simulated with the kit's junction areas and the estimated wire loads of `spice/restref_wires.sp`. Every leakage unit sets `pre_layout=0`, so it carries the current that the extraction gives it. The Verilog-A model is not built yet. Each figure names its run: the whole sign-off run (`signoff run signoff/restref.toml`, through `bash .ci/run` in a clean clone) of 2026-12-24 at commit e9168ce, or `make drawn` of the same day for the drawn core. `signoff/pending` lists every row that is not met, with its reason.

| Figure | Typical | Other corners | Limit | Run |
|---|---|---|---|---|
| Vref after sleep power-up | 0.9731 V | 1.0592 V fast_hot, no figure at slow_cold | 0.95 to 1.15 V (typical), 0.90 to 1.20 V | whole run, vref |
| Sleep settling to 1 % | 88.2 ms | 13.5 ms fast_hot | printed | whole run, vref |
| Vref peak above its settled value | 0.004 % | 0.010 % fast_hot | 1 % (project row) | whole run, vref |
| Vref spread, 30 samples | σ/μ = 0.77 % | | 1 % | whole run, vref samples |
| Sleep supply power at 1.8 V | 0.245 nW | | 3 nW (1 nW stretch) | whole run, power |
| Sleep TC, 0 to 70 C | 66.9 ppm/C | 317 ppm/C fast_hot | 80 ppm/C, met at typical | whole run, tc |
| FAST TC, 0 to 70 C | 58.4 ppm/C | 217 ppm/C fast_hot | printed | whole run, tc |
| Line sensitivity, sleep and FAST | 0.23 and 0.23 %/V | 0.73 and 0.51 %/V fast_hot | 0.5 %/V, not met at fast_hot | whole run, line |
| DC PSRR, sleep | −48.5 dB | −34.4 dB fast_hot | printed | whole run, psrr |
| FAST power-up to 1 % | 21.6 ms | 6.0 ms fast_hot | 2 ms, not met | whole run, startup |
| Largest voltage across a thin oxide | 0.111 V | 0.204 V fast_hot | 1.1 V | whole run, startup |
| Mode shift | 0.19 % | 0.78 % fast_hot | 0.5 %, not met at fast_hot | whole run, mode |
| VREF after a sleep-to-FAST edge | falls 593 mV, back within 1 % in 39.6 ms | 624 mV, 3.7 ms fast_hot | 50 mV and 2 ms (project rows), not met | whole run, mode |
| VREF after a FAST-to-sleep edge | rises 474 mV, back within 1 % in 73.6 ms | 688 mV, 12.3 ms fast_hot | 50 mV and 50 ms (project rows), not met | whole run, mode |
| VREF after a 100 us dip to 0.5 V | 0.136 mV | −0.036 mV fast_hot | ±1 mV (project row) | whole run, brownout |
| Drawn core: DRC, LVS, area | clean, match, 391,790 um² | | zero errors, match | `signoff run layout/restref_core.toml --only drc,lvs`, as in `make drawn` |

slow_cold gives few figures yet: its power-ups run about six times longer than at typical and most of them do not finish within the time that CI allows each run.

The sleep power-up rises from below and settles without overshoot, because the start-up lifts G1 and lets the core pull its own mirror gate down (`doc/notes/start-up-overshoot.rst`). What is not met, and why, is in `signoff/pending` and the notes under `doc/notes/`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 3.3 V, always on |
| VSS | ground | substrate and ground |
| FAST | input | CMOS level on VDD, high selects FAST mode, must be driven |
| VREF | output | about 0.97 V, for MOS gates only (0.1 pF in the testbenches), no DC load |

## Set-up

You need the tools of this machine's image: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and the `signoff` command, which is the project's sign-off. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Two commands do all the set-up and work on a fresh machine:

| What | Command |
|---|---|
| main job: Vref, sleep power and TC at the typical corner | `make typical` |
| tests, then the whole sign-off run, then the pending list | `make check` |

Both install the Python packages they use, with pinned versions (numpy, scipy, matplotlib, pytest, spicelib, klayout). CI runs `bash .ci/run`, which checks for the tools and calls `make check`.

`make typical` runs its three benches side by side and exits 1 while a row it prints is missed. Every point of the tc sweep is a power-up of its own, run side by side, one ngspice run a core. In a clean clone with an empty HOME on 2026-12-24 at commit a5a0d77 it took 8.3 minutes (498 s) on 8 cores, with one other ngspice run beside it, and exited 0; before that change the tc bench's walk from 27 to 70 C in sleep took it to 18 to 20 minutes. The whole `bash .ci/run` in a clean clone with an empty HOME took 108 minutes on 8 cores on 2026-12-24, with limits of 45 to 60 minutes a run, and most of that time went into slow_cold power-ups that did not finish. With the limits now set, 50 minutes for tc and line and 25 for mode, brownout and psrr, the same run in a clean clone took 63 minutes and ended `SIGNOFF OPEN`, with the same figures, because none of those slow_cold runs can finish within an hour. After the planted fault was added, the whole `bash .ci/run` in a clean clone with an empty HOME took 72 minutes (4322 s) on 2026-12-24 at commit 1111afa, ending `SIGNOFF OPEN` with the fault check passed. With every sweep point a power-up of its own and eight of them at a time in each sweep, the same run in a clean clone with an empty HOME took 110 minutes (6586 s) on 2026-12-24 at commit e9168ce and ended `SIGNOFF OPEN` with the fault check passed: the slow_cold sweeps, which cannot finish, held eight cores each up to their 50-minute limit. The sweeps now run four power-ups at a time unless `SWEEP_JOBS` says otherwise, and `make typical` sets it to the core count; the whole run with that setting has not been timed. It still misses the 30 minutes that CI aims at.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one block a file: `restref_core` (which includes the output stack, `restref_stack`), `restref_startup`, `restref_modebuf`, the top `restref`, the Q1 and Q2 arrays typed out by `scripts/gen_arrays.py`, and the estimated wire loads |
| `benches/` | ngspice decks `vref`, `power`, `brownout`, `startup`, `mode`, their figures in `post.py`, and the sweeps `tc`, `line` and `psrr` in `sweep.py`, in which every point is a power-up of its own |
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
