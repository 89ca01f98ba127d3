* restref top level

.subckt restref vdd vss fast vref
xmodebuf vdd vss fast fasth fastl restref_modebuf
xcore vdd vss pg g1 vref fasth fastl restref_core
xstartup vdd vss pg g1 vref restref_startup
.ends restref
