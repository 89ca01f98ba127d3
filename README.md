# restref

restref is a nanowatt bandgap voltage reference for the always-on domain of an IoT sensor node on IHP SG13G2. Every branch current is the gate tunnelling current of thin-oxide sg13_lv PMOS devices whose source, drain and n-well are tied together (leakage units). One leakage device, ML, sits across the ΔVBE of a 1:8 npn13G2 pair and sets a PTAT current of about 100 pA. A quarter of that current flows through twelve copies of ML's unit above a third npn13G2, Q3, so Vref = VBE3 + 12·ΔVBE. A FAST pin switches in ×8 banks beside ML, every stack unit, Q1, Q2 and Q3, which raises every current ninefold at unchanged current density.

```
VDD ──┬────────────┬──────────────┬────────────── start-up: PG, senses VREF
     P1           P2 (diode)     P3 (1/4)         mode buffer: FAST → FASTH, FASTL
      │G1          │PG            │VREF ── MOS cap ── VSS
     N1 (diode)   N2 (gate G1)   12 units ║ 12 banks of 8
      │C1          │X             │S0
     Q1 ×24       Q2 ×192        Q3 ×4 ║ bank 4 × Nx=8
    (C=B)         │E2             │
      │           ML ║ bank       │
VSS ──┴────────────┴──────────────┴───────────────
```

## Results at the typical corner

Figures come from the schematic, simulated with the kit's junction areas and the estimated wire loads of `spice/restref_wires.sp`. No layout is drawn yet, so no figure comes from an extracted layout, and the Verilog-A model is not built.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Vref after sleep power-up | see below | 0.95 to 1.15 V | `signoff sim signoff/restref.toml vref --corner typical` |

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
| tests, then the whole sign-off run, then the pending list | `bash .ci/run` |

`.ci/run` installs the Python packages it uses with pinned versions (numpy, scipy, matplotlib, pytest, spicelib) and then calls `make check`.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one block a file: `restref_core`, `restref_stack`, `restref_startup`, `restref_modebuf`, the top `restref`, the arrays typed out by `scripts/gen_arrays.py`, and the estimated wire loads |
| `benches/` | ngspice decks `vref`, `power`, `startup`, `mode`, their figures in `post.py`, and the stepped sweeps `tc`, `line` and `psrr` in `sweep.py` |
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
