Timestep too small in the supply dip
====================================

At slow_cold the brownout deck stopped with "Timestep too small; time = 0.720091, timestep =
6e-15: trouble with node vdd#branch", 91 us into the 100 us dip of VDD to 0.5 V. The same stop
came back in an experiment deck with the sign-off header of slow_cold, a tight run from a coarse
sleep state with the dip 1 ms into the run: "time = 0.00109286, timestep = 7.5e-17", 93 us into
the dip (2026-12-25, ngspice 45).

The supply current is what fails. While VDD sits at 0.5 V, VREF is still at 0.86 V and the
stacked mirror devices return the charge of their inner nodes to VDD, so that the source's
current nets to about -0.2 pA. At 1.093 ms the top devices of P1 and P2 (``xp1d``, ``xp2d``)
each carried 11.4 pA and the top of P3 0.52 pA, all meeting at VDD. The branch of the source
must then converge within ``abstol + reltol * |i|``, which is 3e-17 A, about a millionth of the
currents that meet there.

The steps show how it fails. The run stepped at 5 to 10 us through the dip until 1.0928605 ms.
The next step, 7.14 us up to the breakpoint where VDD rises again, failed Newton four times and
was cut by eight each time, to 1.74 ns. Below about 0.1 ns the branch current jitters by
±5 fA from one timepoint to the next (-1.93 to -2.01e-13 A), a hundred times its tolerance, so
the step never grew again and fell to 7.5e-17 s. The same run with ``abstol = 1e-15`` went
through (411 accepted and 43 rejected points), which confirms the cause, but abstol is a
project limit and stays at 1e-17.

The brownout bench therefore loads the supply source with 1 GOhm (``rbleed``) in the run that
holds the dip. At 0.5 V the load draws 0.5 nA, so the branch tolerance rises to 5e-14 A, while
VDD stays the ideal waveform it was and the circuit sees exactly the same supply. Node voltages
and device currents keep their tolerances. The experiment run with the load went through the dip
and on to 12 ms (4,040 accepted and 1,644 rejected points, 11,665 iterations, 22 s). In the
brownout bench at slow_cold (``signoff sim signoff/restref.toml brownout --corner slow_cold``,
2026-12-25) the dip run of 1.5 ms took 658 accepted and 245 rejected points, 2,100 iterations
and 4.6 s. When you read ``i(vdd)`` of a dip run, subtract VDD / 1 GOhm.
