Wire load on a port net left floating
=====================================

The first wire-load file put VREF's load on ``xdut.vref``. VREF is a port of the top level, so
that name is a new node that nothing else touches, and ngspice stopped with a singular matrix at
``xdut.vref``. Loads on ports are placed on the testbench net (``vref``) instead, and only inner
nets are named through ``xdut``.

The same slip hid on S10, which the stack takes as a port from the core. Its load sat on
``xdut.xcore.xstack.s10``, a node that nothing else touches. ngspice does not stop there,
because the capacitor holds the node, so S10 ran without its 10 fF and the sweeps' ``.ic``
lines set the stray node to 0 V. The load now sits on ``xdut.xcore.s10``. A load on any net
that is a port of its subcircuit must be named at the level where the net is born.
