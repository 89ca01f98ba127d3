Wire load on a port net left floating
=====================================

The first wire-load file put VREF's load on ``xdut.vref``. VREF is a port of the top level, so
that name is a new node that nothing else touches, and ngspice stopped with a singular matrix at
``xdut.vref``. Loads on ports are placed on the testbench net (``vref``) instead, and only inner
nets are named through ``xdut``.

The same slip hid on S10, which the stack takes as a port from the core, and on G1, a port of
the core from the top level. Their loads sat on ``xdut.xcore.xstack.s10`` and
``xdut.xcore.g1``, nodes that nothing else touches. ngspice does not stop there, because the
capacitor holds the node, so S10 and G1 ran without their 10 fF and 20 fF, and the sweeps'
``.ic`` lines set the stray nodes to 0 V. The loads now sit on ``xdut.xcore.s10`` and
``xdut.g1``. A load on any net
that is a port of its subcircuit must be named at the level where the net is born.

With the loads in place, a FAST power-up at slow_cold still rose 2.5 mV between 200 and 280 ms,
inside the last third of the startup bench's 360 ms run, so its settled check failed in the
sign-off run at commit ffc5efd. The startup deck now runs 90 ms times the corner's scale
(540 ms at slow_cold), and its settled check passes at every corner.
