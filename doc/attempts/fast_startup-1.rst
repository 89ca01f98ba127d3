fast_startup, attempt 1: a gentler injector on PG
=================================================

The first start-up's single 0.5/10 um injector on PG drove VREF to VDD, and the stack then
discharged it, so the FAST power-up reached 1 % only after 11.4 ms at typical. Two 0.3/10 um
devices in series halve the injector current.

Run: ``signoff sim signoff/restref.toml startup --corner typical`` on the first circuit (all 866
npn13G2 instances, NMOS stack switches, ``pre_layout=1``).

Result: 5.7 ms at typical, 2.3 ms at fast_hot, not settled after 60 ms at slow_cold. VREF still
rose to VDD first, so the time was spent discharging the stack.
