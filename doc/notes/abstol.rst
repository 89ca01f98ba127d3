Default abstol hides picoampere currents
========================================

A sleep power-up with gmin = 1e-18 but the default abstol of 1e-12 A settled at 0.959 V, and at
0.974 V with abstol = 1e-17 A. The default lets Newton stop while branch currents of tens of
picoamperes are still off by a large part of themselves. Every deck and the configuration set
abstol = 1e-17, and ``tests/test_decks.py`` refuses a bench deck without it.
