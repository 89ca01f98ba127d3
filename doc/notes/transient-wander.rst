VREF wanders in long transients
===============================

With ngspice's default charge tolerance (chgtol = 1e-14 C), a settled sleep-mode VREF moved by
3 to 7 mV peak to peak over tens of milliseconds while the supply current stayed within 0.1 %.
Tighter reltol (1e-5) and trtol (1) did not help. The charges on the stack nodes are a few
hundred attocoulombs, so the default charge tolerance lets the timestep grow far beyond what the
integration of those nodes can bear.

The fix is chgtol = 1e-18 in every deck and in the configuration's options. The same run then
moved by 0.6 mV over the last 40 ms of 120 ms, and took twice as long. The kit's self-heating
network is switched off in every npn13G2 instance (``selft=0``), which made the transients 2.5
times faster. At picowatts the self-heating is nil.
