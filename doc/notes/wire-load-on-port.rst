Wire load on a port net left floating
=====================================

The first wire-load file put VREF's load on ``xdut.vref``. VREF is a port of the top level, so
that name is a new node that nothing else touches, and ngspice stopped with a singular matrix at
``xdut.vref``. Loads on ports are placed on the testbench net (``vref``) instead, and only inner
nets are named through ``xdut``.
