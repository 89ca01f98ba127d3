N-well junctions
================

Every n-well of the core sits on a node and forms a reverse-biased junction to the substrate. The
wells of P1, P2 and P3 are on VDD and the shared well of the four ML columns is on VSS. Each of the
twelve stack positions has its own well on its lower node (S0 to S11), and the PMOS bank switches
of positions 8 to 12 have their wells on the switched node, so they join the wells of S8 to S11 and
VREF. A well on a stack node takes its junction current out of the stack branch. The MOS models
carry only the source and drain junctions, so the schematic has no such current.

``spice/restref_wells.sp`` adds one kit ``ddnwpsub`` diode for each well net, with the drawn area
and perimeter. It is a stand-in for schematic simulation only. LVS never sees it, and it is not
included by ``signoff/restref.toml`` or by any circuit file.

Drawn wells
-----------

The table comes from ``python3 scripts/well_areas.py build/layout/restref_core.gds --spice
spice/restref_wells.sp`` after ``make layout`` on 2026-12-24. The script connects each well
through its n+ taps and the metal stack to the labelled Metal4 buses and merges the wells of one
net. The stack nets carry no label, so they are named down from VREF, because the unit in the well
of S(k) has its gate on S(k+1). The unit width counts the leakage units of the schematic, and the
shorted dummies at the column ends are listed apart.

.. list-table::
   :header-rows: 1

   * - Net
     - Wells
     - Area (um²)
     - Perimeter (um)
     - Unit width (um)
     - Dummy width (um)
     - Area per unit width (um²/um)
   * - VDD (P1, P2, P3)
     - 12
     - 7687.1
     - 1501.1
     - 
     - 
     - 
   * - VREF (switch of position 12)
     - 1
     - 13.3
     - 15.4
     - 
     - 
     - 
   * - VSS (ML and its bank)
     - 1
     - 16649.8
     - 517.4
     - 18720
     - 4160
     - 0.889
   * - S0 to S7, each
     - 1
     - 3825.4
     - 332.2
     - 4680
     - 1040
     - 0.817
   * - S8 to S11, each (column and switch)
     - 2
     - 3838.7
     - 347.7
     - 4680
     - 1040
     - 0.820

The ML well sits at zero bias, so its diode carries nothing. You must rerun the script and
commit the new file whenever the floorplan of the leakage columns changes.

Running
-------

``make welldiode`` runs the ``tc`` bench through ``layout/restref_welldiode.toml`` at typical and
then at fast_hot. That configuration holds the settings of ``signoff/restref.toml`` with
``spice/restref_wells.sp`` added. Its bench command is ``benches/sweep.py tc --settle-runs 16``, the
sweep with up to 16 settling runs at each point in place of five (the runs below used a wrapper
script that set the same budget, since replaced by this option), and its time
limit is 150 minutes. Each stack well puts some 0.3 pF of junction capacitance on its node,
thirty times the wire load, and the first run with the unchanged sweep failed at typical because
the sleep power-up at 30 C still moved 0.586 mV after five runs. The extra runs change nothing
where a point settles within five, so the bare schematic gives the same figures with either
sweep. The run folders are ``build/welldiode/CORNER``. The target exits 1 while a row is missed,
as the sleep TC is.

Results
-------

The runs with the diodes are ``make welldiode`` of 2026-12-24 at commit 76bdd3d (56 minutes at
typical, 19 at fast_hot). The runs without them are ``signoff sim signoff/restref.toml tc --corner
CORNER --samples 0`` of the same day (34 minutes at typical, 9 at fast_hot). They were started at
commit 361d7b4, whose circuit, bench and configuration files are the same as in 76bdd3d. At most
two simulations ran at a time in all four runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, without
     - typical, with diodes
     - fast_hot, without
     - fast_hot, with diodes
   * - Sleep TC, 0 to 70 C
     - 196 ppm/C
     - 16330 ppm/C
     - 1087 ppm/C
     - 7260 ppm/C
   * - FAST TC, 0 to 70 C
     - 62 ppm/C
     - 2769 ppm/C
     - 289 ppm/C
     - 411 ppm/C
   * - Sleep VREF at 0 C
     - 0.9771 V
     - 0.9767 V
     - 1.0454 V
     - 1.0454 V
   * - Sleep VREF at 70 C
     - 0.9870 V
     - 0.1151 V
     - 1.1274 V
     - 0.5650 V
   * - FAST VREF at 0 C
     - 0.9758 V
     - 0.9752 V
     - 1.0363 V
     - 1.0363 V
   * - FAST VREF at 70 C
     - 0.9741 V
     - 0.7927 V
     - 1.0574 V
     - 1.0148 V

The sleep VREF against temperature shows where the wells take over:

.. list-table::
   :header-rows: 1

   * - Temperature
     - typical, without
     - typical, with diodes
     - fast_hot, without
     - fast_hot, with diodes
   * - 0 C
     - 0.9771 V
     - 0.9767 V
     - 1.0454 V
     - 1.0454 V
   * - 10 C
     - 0.9744 V
     - 0.9737 V
     - 1.0506 V
     - 1.0505 V
   * - 20 C
     - 0.9736 V
     - 0.9710 V
     - 1.0570 V
     - 1.0563 V
   * - 30 C
     - 0.9736 V
     - 0.9651 V
     - 1.0651 V
     - 1.0630 V
   * - 40 C
     - 0.9737 V
     - 0.9399 V
     - 1.0751 V
     - 1.0669 V
   * - 50 C
     - 0.9749 V
     - 0.8397 V
     - 1.0881 V
     - 1.0574 V
   * - 60 C
     - 0.9785 V
     - 0.2484 V
     - 1.1050 V
     - 0.9961 V
   * - 70 C
     - 0.9870 V
     - 0.1151 V
     - 1.1274 V
     - 0.5650 V

Up to 20 C the diodes move the sleep VREF by less than 3 mV. Above 40 C at typical, and above
50 C at fast_hot, the stack loses its current to the wells and the sleep VREF collapses. FAST,
with nine times the branch current, holds within 1 % up to 40 C and loses about 19 % at 70 C at typical.

Diode currents at 70 C
----------------------

The currents below come from an operating point of the diodes alone at 70 C, each held at its
node voltage from the last settled run at 70 C of ``make welldiode``. The branch currents are
P3's at 70 C in sleep, 40.1 pA at typical and 128.3 pA at fast_hot, from the table in *Sleep
leakage bends VREF*. They were taken before the wells were added and on an earlier netlist, and
were not measured again here. FAST carries nine times as much.

.. list-table::
   :header-rows: 1

   * - Well net
     - typical, FAST
     - fast_hot, FAST
     - fast_hot, sleep
   * - each of S0 to S7
     - 9.6 pA
     - 9.6 pA
     - 9.4 to 14.8 pA
   * - each of S8 to S11
     - 9.8 pA
     - 9.8 pA
     - 9.7 to 9.8 pA
   * - all twelve stack wells
     - 116 pA
     - 116 pA
     - 128 pA
   * - VREF
     - 0.2 pA
     - 0.2 pA
     - 0.2 pA
   * - VDD
     - 27 pA
     - 27 pA
     - 27 pA

Each stack well carries about 9.6 pA once its node is more than 0.1 V above VSS, a quarter of the
40 pA sleep branch at typical. The twelve wells together take about 116 pA, three times the sleep
branch at typical and nearly all of it at fast_hot. The same well carries 0.023 pA at 27 C and
0.70 pA at 50 C, so it grows about four times every 10 C above room temperature. In the collapsed
sleep state at typical the nodes S0 to S7 sit within 1 mV of VSS and their diodes carry almost
nothing. The kit's diode is not monotonic in that range (S0 to S3 at fast_hot carry up to 14.8 pA
at 42 to 89 mV), which was not examined further.

Caveat
------

The kit's ``ddnwpsub`` is a stand-in for silicon. Its model is the same at every corner, because
the diode corners of the kit change only the Schottky diode, so typical and fast_hot differ here
only through the circuit. Its temperature law is the kit's fit and was not checked against a
measured well of this process. The figures show how much leakage the stack can take before it
fails, and not what a wafer will do.
