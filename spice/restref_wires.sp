* restref estimated wire loads
* Loads from the planned placement, for schematic simulation only; the LVS schematic has none.
* Nodes are named through the testbench instance xdut, and VREF by its testbench net.

cw_pg xdut.pg 0 50f
cw_g1 xdut.g1 0 20f
cw_c1 xdut.xcore.c1 0 40f
cw_x xdut.xcore.x 0 40f
cw_e2 xdut.xcore.e2 0 40f
cw_mlb xdut.xcore.mlb 0 30f
cw_qb1 xdut.xcore.qb1 0 30f
cw_xb xdut.xcore.xb 0 30f
cw_bb xdut.xcore.bb 0 30f
cw_fasth xdut.fasth 0 30f
cw_fastl xdut.fastl 0 30f
cw_su xdut.xstartup.su 0 5f
cw_vref vref 0 20f
cw_s0 xdut.xcore.xstack.s0 0 15f
cw_q3b xdut.xcore.xstack.q3b 0 10f
cw_dvb xdut.xcore.xstack.dvb 0 20f
cw_s1 xdut.xcore.xstack.s1 0 10f
cw_s2 xdut.xcore.xstack.s2 0 10f
cw_s3 xdut.xcore.xstack.s3 0 10f
cw_s4 xdut.xcore.xstack.s4 0 10f
cw_s5 xdut.xcore.xstack.s5 0 10f
cw_s6 xdut.xcore.xstack.s6 0 10f
cw_s7 xdut.xcore.xstack.s7 0 10f
cw_s8 xdut.xcore.xstack.s8 0 10f
cw_s9 xdut.xcore.xstack.s9 0 10f
cw_s10 xdut.xcore.s10 0 10f
cw_s11 xdut.xcore.xstack.s11 0 10f
cw_b1 xdut.xcore.xstack.b1 0 10f
cw_b2 xdut.xcore.xstack.b2 0 10f
cw_b3 xdut.xcore.xstack.b3 0 10f
cw_b4 xdut.xcore.xstack.b4 0 10f
cw_b5 xdut.xcore.xstack.b5 0 10f
cw_b6 xdut.xcore.xstack.b6 0 10f
cw_b7 xdut.xcore.xstack.b7 0 10f
cw_b8 xdut.xcore.xstack.b8 0 10f
cw_b9 xdut.xcore.xstack.b9 0 10f
cw_b10 xdut.xcore.xstack.b10 0 10f
cw_b11 xdut.xcore.xstack.b11 0 10f
cw_b12 xdut.xcore.xstack.b12 0 10f
cw_e2b xdut.xcore.e2b 0 30f
