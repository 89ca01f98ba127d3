* restref n-well junctions
* A stand-in for the well-to-substrate junctions of the drawn core, for schematic simulation only. LVS never sees it.
* Each well net gets one kit ddnwpsub with the drawn area and perimeter (scripts/well_areas.py).
* Nodes are named through the testbench instance xdut, and VDD and VREF by their testbench nets.

xdw_vdd vdd 0 ddnwpsub ab=7687.13e-12 pb=1501.12e-6
xdw_vref vref 0 ddnwpsub ab=13.31e-12 pb=15.44e-6
xdw_vss 0 0 ddnwpsub ab=16649.78e-12 pb=517.43e-6
xdw_s0 xdut.xcore.xstack.s0 0 ddnwpsub ab=3825.37e-12 pb=332.24e-6
xdw_s1 xdut.xcore.xstack.s1 0 ddnwpsub ab=3825.37e-12 pb=332.24e-6
xdw_s2 xdut.xcore.xstack.s2 0 ddnwpsub ab=3825.37e-12 pb=332.24e-6
xdw_s3 xdut.xcore.xstack.s3 0 ddnwpsub ab=3825.37e-12 pb=332.24e-6
xdw_s4 xdut.xcore.xstack.s4 0 ddnwpsub ab=3825.37e-12 pb=332.24e-6
xdw_s5 xdut.xcore.xstack.s5 0 ddnwpsub ab=3825.37e-12 pb=332.24e-6
xdw_s6 xdut.xcore.xstack.s6 0 ddnwpsub ab=3825.37e-12 pb=332.24e-6
xdw_s7 xdut.xcore.xstack.s7 0 ddnwpsub ab=3825.37e-12 pb=332.24e-6
xdw_s8 xdut.xcore.xstack.s8 0 ddnwpsub ab=3838.68e-12 pb=347.68e-6
xdw_s9 xdut.xcore.xstack.s9 0 ddnwpsub ab=3838.68e-12 pb=347.68e-6
xdw_s10 xdut.xcore.xstack.s10 0 ddnwpsub ab=3838.68e-12 pb=347.68e-6
xdw_s11 xdut.xcore.xstack.s11 0 ddnwpsub ab=3838.68e-12 pb=347.68e-6
