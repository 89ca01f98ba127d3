# restref

restref is a nanowatt bandgap voltage reference for the always-on domain of an IoT sensor node on IHP SG13G2. Every branch current is the gate tunnelling current of thin-oxide sg13_lv PMOS devices whose source, drain and n-well are tied together (leakage units). One leakage device, ML, sits across the ΔVBE of a 1:8 npn13G2 pair and sets a PTAT current of about 100 pA. A quarter of that current flows through twelve copies of ML's unit above a third npn13G2, Q3, so Vref = VBE3 + 12·ΔVBE. A FAST pin switches in ×8 banks beside ML, every stack unit, Q1, Q2 and Q3, which raises every current ninefold at unchanged current density.

```
VDD ──┬────────────┬──────────────┬────────────── start-up: PG, senses VREF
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

Figures come from the schematic, simulated with the kit's junction areas and the estimated wire loads of `spice/restref_wires.sp`. No layout is drawn yet, so no figure comes from an extracted layout, and the Verilog-A model is not built. The runs are the whole sign-off run (`signoff run signoff/restref.toml`) of 2026-12-23 in a clean clone, and single benches run with `signoff sim signoff/restref.toml BENCH --corner typical` on the same day. `signoff/pending` lists every row that is not met, with its reason.

| Figure | Typical | Limit | Run |
|---|---|---|---|
| Vref after sleep power-up | 1.012 V | 0.95 to 1.15 V | whole run, vref |
| Sleep settling to 1 % | 37.8 ms | printed | whole run, vref |
| Vref spread, 30 samples | σ/μ = 1.02 % (mean 0.998 V) | 1 %, not met | whole run, vref samples 1 to 23, and samples 24 to 30 run alone with the same decks |
| Sleep supply power at 1.8 V | 0.385 nW | 3 nW (1 nW stretch) | sim, power |
| VREF after a 100 us dip to 0.5 V | −0.035 mV | ±1 mV | sim, brownout |
| FAST power-up to 1 % | 5.7 ms | 2 ms, not met | sim, startup |
| Largest gate voltage on a thin-oxide device | 0.51 V | 1.1 V | sim, startup |
| Sleep VREF, 27 to 60 C | 1.0116 to 1.0261 V | 80 ppm/C over 0 to 70 C, not met | whole run, tc sweep points |
| FAST VREF, 0 to 70 C | 0.9963 to 0.9990 V (40 ppm/C) | printed | whole run, tc sweep points |
| Sleep against FAST at 27 C | 1.5 % | 0.5 %, not met | whole run, tc sweep points |

The sleep-mode TC and the mode shift are set by the off stack banks, whose sg13_hv switches feed current into the stack in sleep (`doc/notes/stack-injection.rst`). The FAST mode, where that current is nine times smaller against the stack current, shows what the core and the stack do without it. The FAST power-up is limited by the RC of every leakage unit (`doc/notes/fast-startup.rst`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 3.3 V, always on |
| VSS | ground | substrate and ground |
| FAST | input | CMOS level on VDD, high selects FAST mode, must be driven |
| VREF | output | about 1.01 V, for MOS gates only (0.1 pF in the testbenches), no DC load |

## Set-up

You need the tools of this machine's image: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and the `signoff` command, which is the project's sign-off. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Two commands do all the set-up and work on a fresh machine:

| What | Command |
|---|---|
| main job: Vref, sleep power and TC at the typical corner | `make typical` |
| tests, then the whole sign-off run, then the pending list | `make check` |

Both install the Python packages they use, with pinned versions (numpy, scipy, matplotlib, pytest, spicelib). CI runs `bash .ci/run`, which checks for the tools and calls `make check`. The whole run takes about an hour on 8 cores, most of it in the 30 mismatch samples of the vref bench.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one block a file: `restref_core`, `restref_stack`, `restref_startup`, `restref_modebuf`, the top `restref`, the arrays typed out by `scripts/gen_arrays.py`, and the estimated wire loads |
| `benches/` | ngspice decks `vref`, `power`, `brownout`, `startup`, `mode`, their figures in `post.py`, and the stepped sweeps `tc`, `line` and `psrr` in `sweep.py` |
| `restref_measure/` | the measurement code that the benches call |
| `fit/` | characterisation of the leakage unit and the npn13G2 (`make fit`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the notes on design failures |
| `tests/` | pytest tests, with the inputs they use in `tests/cases/` |

## Make targets

| Target | What it does |
|---|---|
| `make fit` | sweeps the leakage unit and the npn13G2 at three corners and writes `fit/leakage_report.txt` and `fit/leakage_fit.png` |
| `make netlists` | types out `spice/restref_arrays.sp` |
| `make test` | checks the generated arrays and runs the pytest tests |
| `make bench BENCH=tc CORNER=slow_cold` | runs one bench at one corner |
| `make signoff` | `signoff run signoff/restref.toml`, whole |
