Design review
=============

The plan of restref was reviewed before any circuit was drawn, and a second reading of the
plan added four cases (S1 to S4). Each finding below has its failing case, its severity, the fix
taken or the reason for none, and the run or test that covers it now. Where the covering part is
not built yet, the row names it and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The kit's overlap tunnelling does not follow I = K·V·(V − Vfb). Its log-slope is 1.10 at
       ΔVBE and 0.68 at 170 mV, so a stack of narrow devices sized by the law would be strongly
       super-PTAT.
     - high
     - The stack is twelve copies of ML's 520 um unit at ML's current density, so each drops
       the core's ΔVBE whatever the law.
     - ``make fit`` (law error 8.5 to 9.1 %); tc bench
   * - R2
     - The oxide corner scales the tunnelling current by 0.243 (ss) and 4.11 (ff). VBE3 moves by
       VT·ln of that, a PTAT term of about ±100 ppm/C that nothing in the architecture cancels.
     - high
     - None in this architecture. The row is measured at every corner and a miss is listed with
       its figure.
     - tc bench at every corner; ``make fit``
   * - R3
     - The zero-TC Vref lies near 1.0 V, below the first plan's main-function windows.
     - medium
     - Windows of 0.95 to 1.15 V (typical) and 0.90 to 1.20 V (every corner).
     - vref bench
   * - R4
     - Each leakage unit is its own RC, with τ = 1.1 ms (tt, 27 C), 5.5 ms (ss, 0 C) and
       0.21 ms (ff, 70 C). A FAST power-up cannot reach 1 % in 2 ms unless VREF and every stack
       node start close to their final values.
     - high
     - Extra capacitance on VREF is kept small and the start-up kicks gently. A preset of the
       stack nodes is not built yet.
     - startup bench at every corner
   * - R5
     - Without Q1 and Q2 banks the base current share at C1 changes between modes.
     - high
     - Q1 and Q2 have ×8 banks, so every current density is the same in both modes.
     - mode bench, which prints the base current share in both modes
   * - R6
     - At 3.3 V Q2's VCB of about 2.4 V gives weak avalanche and a line sensitivity of several
       %/V.
     - high
     - N1 and N2, equal sg13_hv NMOS devices at equal current, hold Q2's VCB near zero.
     - line bench at every corner, both modes
   * - R7
     - Each npn13G2 collector leaks 0.33 pA to the substrate at 70 C, so 192 unbalanced Q2
       collectors lose 63 pA.
     - high
     - C1 carries 168 dummies beside Q1's 24 units, VREF carries 48, and each bank has its own
       dummies of the same Nx, because the leakage does not scale with Nx (×6.6 at 27 C and ×5.0
       at 70 C for Nx = 8).
     - tc bench at fast_hot, in 10 C steps; mode bench at fast_hot
   * - R8
     - A thin-oxide re-arm device across VDD would see up to 3.3 V.
     - high
     - Every start-up device across VDD is sg13_hv, and the re-arm is an off sg13_hv PMOS.
       The start-up's reference unit is its one thin-oxide device.
     - startup bench (``oxide_max_v`` over the core's leakage units without the start-up's
       reference unit, limit 1.1 V); brownout bench (``restart_mv``, 1 mV)
   * - R9
     - Leakage width dominates the area.
     - low
     - I = 100 pA and ρ = 1/4 give 144 units of 520 um, 75 mm in all.
     - area from the drawn layout (not drawn yet)
   * - R10
     - A ΔVBE error reaches Vref about 12.5 times, so mirror and HBT matching set the spread.
     - medium
     - Q1/Q2 of 24/192 instances, P1 and P2 of 2400 um², P3 of 600 um².
     - vref bench with 30 samples
   * - R11
     - FAST current at fast_hot is about 17 nA, so bank switches must stay under 11 kΩ.
     - medium
     - ML's bank switch is 10 um wide at L = 0.45 um.
     - mode bench at fast_hot
   * - R12
     - The two-parameter law fits the kit to about 9 %, too loose for a model held to 3 mV.
     - medium
     - The model will take the stack as N·ΔVBE and use the law only for I(T) and the pole.
     - model bench (not built yet)
   * - R13
     - ngspice's default gmin of 1e-12 corrupts picoampere HBT currents, and its default abstol
       of 1e-12 A does the same.
     - high
     - Every deck and the configuration's options set gmin = 1e-18 and abstol = 1e-17.
     - every bench; ``tests/test_decks.py`` refuses a deck without them
   * - R14
     - The sg13_hv models stop at L = 10 um.
     - low
     - Each 40 um mirror device is four 10 um devices in series.
     - the netlists; line bench
   * - R15
     - The stack's n-wells sit 0.3 to 1.0 V above the substrate, and no model or extraction has
       their diode.
     - high
     - None in the simulated design yet. A run with a stand-in well diode is not built yet.
     - not built yet (listed)
   * - S1
     - The stack wells cover about 28,000 um². At even 1 % of the npn13G2's leakage density
       they would lose 1.5 pA at 70 C and pull VREF down by about 14 mV, which sign-off cannot
       see.
     - high
     - Same as R15: a well diode with drawn area and capacitance in every netlist is not built
       yet.
     - not built yet (listed)
   * - S2
     - Settling measured against a run's own last sample can pass on a VREF that has not
       settled when the run is short.
     - high
     - Every settling time is refused unless VREF moves less than 0.1 % over the last third of
       the run, and each sweep point must move less than 0.3 mV over the last third of its run.
     - ``tests/test_figures.py``; vref, power, brownout, startup and mode benches; tc, line and psrr
       sweeps
   * - S3
     - With three-unit bank strings and one switch each, shared n-wells would short the strings
       to the stack, so the banks could not switch off.
     - high
     - Every one of the twelve stack positions has its own bank of eight units and its own
       switch at the bank's gate, so each unit shares its well with its bank only.
     - the netlists; mode bench
   * - S4
     - Q2's off bank with its base on C1 still conducts through its emitter junctions and steals
       Q1's current in sleep.
     - high
     - The Q2 bank's bases are switched to C1 in FAST and pulled to VSS in sleep, and its
       collectors are switched too.
     - mode bench, which prints the base current share in both modes

The first circuit was then reviewed again from its runs. The findings F1 to F13 and their state
in this version follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The start-up drove VREF to VDD within 0.1 ms, and the stack then discharged it for tens
       of milliseconds.
     - high
     - The injector lifts G1 through a follower, so the core's own Q2 pulls PG down and VREF
       rises from below (``doc/notes/start-up-overshoot.rst``).
     - ``vref_peak`` and ``fast_peak`` rows (peak above the settled value, at most 1 %)
   * - F2
     - Sleep VREF rose with temperature much faster than FAST VREF, and the modes sat 1.5 % to
       5.3 % apart.
     - high
     - The long E2, X and C1 switches cut their off currents, and cascodes under P1 and P3 take
       the drain-to-gate voltage off the mirror outputs, whose drain leakage was the rest
       (``doc/notes/stack-injection.rst``, ``doc/notes/mirror-leakage.rst``). The sleep TC at
       typical is 66.9 ppm/C and the mode shift 0.19 % at typical; 0.78 % at fast_hot is still
       listed.
     - tc and mode benches at every corner
   * - F3
     - No DC operating point converges, even from the settled state.
     - medium
     - Figures come from transients. The smallest failing case is in
       ``doc/notes/operating-point.rst``.
     - every bench settles by its own check
   * - F4
     - The main job and CI took far too long.
     - high
     - Banks and balance dummies are single instances with ``m``, which cut the simulated
       npn13G2 count from 866 to 224 and the leakage devices from 144 to 29. Sleep power-ups are
       still costly (``doc/notes/transient-cost.rst``).
     - the README's timings
   * - F5
     - The spread was 1.024 % against 1 %.
     - high
     - Not resized. With the mirror cascodes the whole run at commit e9168ce gives σ/μ = 0.77 %
       over 30 fixed-seed samples (0.94 % before them), within the 0.8 % aim by a small margin;
       why the cascodes moved it was not examined. The share table is in
       ``doc/notes/spread.rst``.
     - vref bench with 30 samples
   * - F6
     - slow_cold gave no figure.
     - high
     - Run lengths scale with the corner (six times longer at slow_cold), and every point of a
       sweep is its own power-up, run side by side, one ngspice run a core. slow_cold still
       gives almost no figure: its sleep power-ups do not finish within CI's time and its FAST
       runs do not settle to 0.3 mV; every such row is listed.
     - every row at slow_cold
   * - F7
     - The FAST balance dummies add about 0.3 pF to VREF.
     - medium
     - Not changed; listed with the FAST start-up.
     - startup bench
   * - F8
     - NMOS switches on the upper stack nodes are below threshold at 1.6 V.
     - high
     - Positions 8 to 12 use PMOS switches with their well on the switched node; positions 1
       to 7 keep NMOS. Sized from DC runs at 1.6 V and a node at 0.4 to 1.1 V at ss, 0 C and
       ff, 70 C (NMOS 1/0.45 um under 0.6 MOhm up to 0.8 V, PMOS 2/0.4 um under 40 kOhm from
       0.8 V).
     - line bench in FAST at 1.6 V; mode bench at slow_cold
   * - F9
     - The extraction sets ``pre_layout=0``, so each leakage unit carries 0.65 times its
       schematic current.
     - high
     - Every leakage unit in the schematic sets ``pre_layout=0``. The cost of ``selft=1`` on the
       drawn core is not measured yet (listed).
     - vref and tc benches
   * - F10
     - One tc chain at slow_cold is longer than the sign-off's run limit.
     - high
     - Each point of a sweep is a power-up of its own, so no chain is longer than one point, with
       a time limit of 50 minutes. At slow_cold the power-ups still do not finish (listed).
     - tc and line at slow_cold
   * - F11
     - The mismatch terms add to 0.83 %, above the 0.8 % aim.
     - medium
     - Not resized; the 30 samples of the whole run at commit e9168ce give 0.77 % (F5).
     - vref bench with 30 samples
   * - F12
     - Each mode edge disturbs VREF for milliseconds.
     - high
     - Printed and limited by the ``mode_dip_fast``, ``mode_recover_fast``, ``mode_swing_sleep``
       and ``mode_recover_sleep`` rows; the design does not meet them yet
       (``doc/notes/mode-edges.rst``).
     - mode bench
   * - F13
     - The mode bench asked for ``@q...[ic]`` where ngspice writes ``i(@q...[ic])``, so it gave
       no figure.
     - high
     - The post script names device currents as ngspice writes them.
     - ``tests/test_rawfile.py`` on ``device_current.raw``; mode bench

The corners work was then reviewed from its runs (G1 to G15). G3, G8 and G9 concern the drawn
core and are answered with its redraw. The others and their state in this version follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - At slow_cold the sleep power-up slewed PG with the core's own 16 pA for about 350 ms.
     - high
     - The start-up pulls PG at about 500 times a reference from a small tunnelling unit, and a
       detector stops the pull once the mirror reaches about half its final current
       (``doc/notes/start-up-slew.rst``). At slow_cold PG reaches its operating point region
       in about 8 ms, and the sleep power-up settles in 270 ms against 535 ms before.
     - vref and startup benches at every corner; ``sleep_release`` and ``fast_release`` rows;
       ``vref_peak`` and ``fast_peak``
   * - G2
     - The settled state collapsed the timestep, and loose options moved VREF by millivolts.
     - high
     - Measured table of options against a tight reference from the same saved state
       (``doc/notes/tolerances.rst``). The step collapses on the charge tolerance's floor.
       Every cheaper option wanders by 0.8 mV or more, so only tight runs are judged. Each
       sweep point, and the mode and brownout benches, power up at chgtol = 1e-16 and are
       judged on tight runs from that state; the vref and power decks switch to the tight
       options at 60 % of their run, which halves their time. Each deck states its residual
       wander. A settled FAST VREF at slow_cold
       wanders with the step, so the startup bench and the sweeps' tight FAST runs step at
       10 us at most (``doc/notes/fast-wander.rst``).
     - the note; the README's timings; startup bench at slow_cold
   * - G4
     - The base current cut ΔVBE and the stack's density, most at slow_cold.
     - high
     - Half the units of Q1, Q2 and their banks take their base from C1 and half from X, so P1
       and P2 each feed half of every base current and Q1 and Q2 run at equal collector
       currents at any β (``doc/notes/base-current.rst``, "Crossed bases"). That leaves the
       stack at (I_B1 − I_B2)/2 from ML's density, below the budget only at fast_hot in FAST;
       closing it needs a copy of a base current with gain, which no build so far has held at
       70 C. Three earlier builds with a base follower and a replica were left out: the first
       starved its follower at power-up, the second let Q2's collector-base leakage reach the
       stack through P3 at 70 C, the third still moved the stack's density by 1.4 % from 27 to
       70 C. The residuals are printed and limited.
     - ``collector_sleep``, ``collector_fast``, ``density_sleep`` and ``density_fast`` rows of
       the mode bench (the density rows listed)
   * - G5
     - At typical and slow_cold, FAST settling is bounded by the mirror pole.
     - high
     - ``fast_startup`` is out of reach there with three attempts, whose records hold the measured
       loop and unit time constants. The mode-edge rows keep their limits and have three
       recorded attempts each (``doc/attempts/mode_edges-*.rst``).
     - startup and mode benches at every corner
   * - G6
     - Under the stand-in well diode the sleep VREF collapses above 40 C.
     - high
     - No layout change rescues it. The ``well_diode`` item stays listed with its figures.
       The datasheet, which must state the supported range, is not built yet.
     - ``make welldiode``
   * - G7
     - CI took 97 to 110 minutes, every slow_cold run at its limit.
     - high
     - The start-up, the run lengths and the sweep's coarse power-ups shorten slow_cold. The
       README gives the measured time of a clean-clone run.
     - the README's timing
   * - G10
     - The budgets limited a level, not its change over temperature and between modes.
     - high
     - The residual rows limit each level in both modes. With crossed bases the collector
       residual at typical moves by 0.12 % from 27 to 70 C in sleep, the stack figure by 0.63 %,
       and the stack figure differs between the modes by 0.26 % at typical, 0.61 % at fast_hot
       and 1.29 % at slow_cold; the off banks take 0.13 % of a unit's current summed over the twelve nodes at
       70 C. All are above budget (listed under ``base_current_change``).
     - mode bench; experiment power-ups at 0, 27 and 70 C
   * - G11
     - A well shared with its bank makes the sleep well loss nine times larger.
     - medium
     - Parked bank wells are the first improvement after the specification is built. Not
       built.
     - ``make welldiode``
   * - G12
     - A tight final segment at slow_cold is long, because the sleep pole is slow.
     - high
     - The branch current is three times the first circuit's (ML twelve units, 0.707 nW at
       typical), and the sweeps' tight segment is sized from the measured slowest sleep pole,
       9 ms at typical and 142 ms at slow_cold.
     - the tolerances note; CI's time
   * - G13
     - The decks took their run length from the supply.
     - medium
     - Each deck scales its run length with the corner's PMOS overlap oxide factor, which the
       kit's corner library sets, and the sweeps and the mode and brownout benches with the
       process that the sign-off sets.
     - vref, power and startup decks, the sweeps and the mode and brownout benches;
       ``make crossings`` is not built yet (listed)
   * - G14
     - Above about 2.5 V with tt or ss transistors, the FAST start-up lets go before the core runs.
     - high
     - None yet. Only the fast_hot startup run judges a FAST power-up at 3.3 V.
     - listed under ``fast_startup`` and ``crossings``
   * - G15
     - In FAST a current step into PG overshoots PG's new level well past 25 % at every corner.
     - high
     - None yet; the response rings out, stable but underdamped.
     - listed under ``loop_stability``; the step bench is not built
