* restref top level

.subckt restref vdd vss fast vref
xmodebuf vdd vss fast fasth fastl restref_modebuf
xcore vdd vss pg fasth fastl restref_core
xstack vdd vss pg vref fasth fastl restref_stack
xstartup vdd vss pg vref restref_startup
.ends restref
