# restref_core layout

The matched core of restref is one drawn cell, `restref_core`. It holds the P1 and P2 mirror, P3, N1 and N2, both npn13G2 arrays, ML and the twelve stack positions with their banks, and every switch of the banks. The start-up circuit and the mode buffer stay schematic.

`restref_core.py` draws the cell from `spice/restref_core.sp` and the files it includes. It flattens the hierarchy, expands every `m=` into separate devices and places them by the nets they connect to, so you do not edit the script when a size or a count changes. Only the device kinds are fixed: npn13G2, sg13_lv_pmos leakage units (source, drain and well on one net) and sg13_hv_pmos and sg13_hv_nmos.

## Building

Run the script from the project root, with the KLayout setup of the PDK:

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/restref_core.py
```

It writes `build/layout/restref_core.gds` and the picture `doc/restref_core_layout.png`, and takes about a second. The GDS is never committed. `make layout` runs the same command.

## Floorplan

From the bottom up the cell contains:

1. the bank array of npn13G2 with Nx = 8,
2. the core array of npn13G2 with Nx = 1,
3. the leakage columns,
4. the MOS rows.

A channel of Metal4 buses, one for each net, runs up the left side. Every block reaches it through horizontal Metal3 tracks.

### npn13G2 arrays

Both arrays are placed by the same rule. The units whose terminals are all on one net (the collector balance dummies on C1 and VREF and their Nx = 8 counterparts on QB1 and DVB) fill three rings around the edge. The smaller dummy group takes the top and bottom rows, so that its net needs tracks in only a few rows. The odd unit (Q3 or its bank) sits at the centre, the next smaller group (Q1 or the Q1 bank) is spread in mirror-symmetric sets of four, and the largest group (Q2 or the Q2 bank) takes the rest. Places left over hold dummies with every terminal on VSS, which LVS drops.

The PCell of the kit leaves the p+ ring of an npn13G2 without contacts. Each unit gets contacts and a Metal1 strap on the lower side of its ring, so that every row carries its own substrate tie (LU.b). A dummy unit has its collector, base and emitter joined on Metal2 and needs one track.

### Leakage columns

Each column holds one unit, its bank split above and below it, and a shorted dummy at each end. The four ML columns share one n-well on VSS in the middle of the block. The stack positions follow in mirror order, odd positions to the left and even ones to the right, each in its own n-well on its lower node. Three Metal2 lines beside each column carry the well, the gate of the unit and the gate of the bank.

### MOS rows

P1 and P2 are placed as two rows in ABBA order, so both chains share one centroid. The other devices follow in rows sorted by height. Each device has its own body tap below it, and each PMOS its own n-well.

## Ports

The ports are labelled on their Metal4 buses in the top cell.

| Port | Connects |
| --- | --- |
| vdd | supply, n-well of P1, P2 and P3 |
| vss | ground and substrate |
| pg | gates of P1, P2 and P3 |
| g1 | gates of N1 and N2 |
| vref | output, top of the stack |
| fasth | switch gates, high in FAST mode |
| fastl | switch gates, low in FAST mode |

## Checks

You check the drawn core with its own configuration, `layout/restref_core.toml`, which includes the locked `signoff/restref_core.limits.toml`. `make drawn` runs its DRC, LVS and extraction and then the project's own LU.b and wide-metal spacing measurement (`layout/rules.py`):

```
make drawn
```

The run of `make drawn` on 2026-12-24 gave:

| Check | Result | Time |
| --- | --- | --- |
| drc | no violation | 110 s |
| lvs | match | 248 s |
| pex | passes, 12.8 pF of wiring in all | 248 s |
| area | 388,440 um2 (560 x 693 um) | |
| LU.b, `layout/rules.py` | largest distance of N+ active from a tie 11.1 um (limit 20 um) | 2 s |
| wide-metal spacing, `layout/rules.py` | no violation, smallest space beside a wide line 0.255 um on Metal2 | |

The netlist has grown since (twelve ML units, the crossed bases, Q3 as six units). At commit b9a5d8a `make layout` drew it into 814.4 x 777.2 um; DRC and LVS were not run on that drawing.

The extracted netlist has every finger as its own device, some 10,000 in all, so a simulation of the drawn core is much slower than one of the schematic. A sleep power-up of the extracted core (with the netlists and decks of that morning) ran for 71 minutes at typical and at slow_cold without finishing and was then stopped, so the configuration's `vref_drawn` row has no figure yet and the configuration stays out of `signoff/` and CI until it can run within CI's time. The extracted wiring also loads the slow nodes far more than the estimated wire loads of the schematic (about 0.3 pF on each stack node and on VREF, 0.75 pF on E2 and 1 pF on C1).

## Long-finger units

`leakage_units.py` draws leakage units in a few long fingers from the kit's PCell, either one unit with a tie beside each outer strip (`LeakageUnit`) or a row of units in one n-well that share their outer strips (`draw_row`). A row gets a tie wherever one is needed to keep every finger within 19 um of a tie, because the kit's deck that signoff runs does not check LU.a. `restref_core.py` does not use it yet. The note Long-finger leakage units gives the limits, the simulated unit and the choice of eight fingers of 65 um, and `tests/test_leakage_units.py` checks the drawing.
