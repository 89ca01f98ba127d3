Vref spread by device group
===========================

Vref is VBE3 plus twelve stack drops, each of which copies the core's ΔVBE, so a device
group moves Vref either through ΔVBE (Q1, Q2, the P1 and P2 mirror, N1 and N2, ML), through
the stack current (P3 against P2) or directly (Q3, the stack units). This note gives each
group's part of the mismatch spread at the typical corner and the sizes that would bring
σ/μ to 0.8 % or less.

How the kit draws mismatch
--------------------------

For a ``samples`` row the sign-off loads the typical sections with mismatch
(``mos_tt_mismatch``, ``hbt_typ_mismatch`` and the like) in place of the plain ones and sets
``.option seed`` to the sample number, 1 to 30. Only the per-instance mismatch is drawn. The
process spread of the kit's statistical sections is not part of the row.

Every device instance draws its own values, and an instance with ``m=`` draws one value for
all its copies. A device with ``mm_ok=0`` draws nothing and keeps its nominal values.

.. list-table:: One sigma of each draw, per instance
   :header-rows: 1

   * - Device
     - Threshold shift
     - Mobility factor
     - Width and length
   * - sg13_hv_pmos
     - 4.5 mV·um / √(m·W·L)
     - 0.4 %·um / √(m·W·L)
     - 3 nm each
   * - sg13_hv_nmos
     - 7 mV·um / √(m·W·L)
     - 0.5 %·um / √(m·W·L)
     - 3 nm each
   * - sg13_lv_pmos
     - 2.2 mV·um / √(m·W·L)
     - 0.33 %·um / √(m·W·L)
     - 4 nm and 2 nm
   * - npn13G2
     - 
     - 
     - emitter area factor, 10 %

W is the whole width of the instance, whatever its ``ng``. The width and length draws and the
npn13G2 area draw do not shrink with size, so only more instances average them. An npn13G2
with Nx = 8 spreads exactly as much as one with Nx = 1.

Method
------

Each group was moved by one sigma of its own mismatch, one parameter at a time, and Vref was
taken at the end of the sleep power-up of the vref bench. A group of N equal instances gets a
shift of 1/√N of each instance's own sigma, so the move of Vref is the group's sigma for that
parameter. The group's sigma is the root sum of squares over its parameters. Deterministic
shifts were chosen over seeded runs with mismatch in one group, because about 30 runs fit in
the time, and a handful of samples a group would leave each sigma uncertain by a third.

``scripts/spread_shares.py`` does this. It rewrites the kit's mismatch libraries into the run
folder so that each draw is centred on its nominal plus ``vt_shift``, ``u_shift``,
``w_shift``, ``l_shift`` or ``area_shift`` times its own sigma, with ``mm_ok=0`` as the
default. It then copies the cells with those parameters on the group's instances. With every
shift at zero the rewritten models give exactly the Vref of the kit's plain typical models.
The remaining devices (banks, switches, balance dummies, start-up and mode buffer) have
sensitivities of both signs, so they are drawn instead, with ``mm_ok=1`` and four seeds. The
testbench load is left without mismatch.

Run it with::

   make spread

It prints each run as it ends and then the table, and leaves the decks and
``results.json`` in ``build/spread``. Two runs go side by side (``SPREAD_JOBS``).

Results
-------

The table comes from ``make spread`` on 2026-12-25 at commit e6d8274 (ML as twelve units, P3 as
seven devices, Q3 as two units). Its 36 runs took 45 minutes on 2 cores, with other
simulations on the machine. The nominal run gave Vref = 0.9795 V.

.. list-table:: Each group's sigma of Vref at typical, 27 C
   :header-rows: 1

   * - Group
     - Sigma of Vref (mV)
     - Share of the variance (%)
   * - Q1, 24 units
     - 6.79
     - 67.9
   * - P3, seven 8.75u/10u
     - 2.77
     - 11.3
   * - Q2, 192 units
     - 2.09
     - 6.4
   * - Q3, two units
     - 2.01
     - 6.0
   * - P2, four 60u/10u
     - 2.00
     - 5.9
   * - P1, four 60u/10u
     - 0.99
     - 1.4
   * - N2
     - 0.47
     - 0.3
   * - remaining devices (four seeds)
     - 0.46
     - 0.3
   * - stack, twelve units
     - 0.35
     - 0.2
   * - ML, twelve units
     - 0.31
     - 0.1
   * - N1
     - 0.26
     - 0.1
   * - all groups, root sum of squares
     - 8.24
     - 100

The sum is σ/μ = 0.84 %, against 0.79 % (7.78 mV of 0.9792 V) from the sign-off's 30 samples
in the clean-clone CI run of the same commit. A sigma from 30 samples is uncertain by about
13 %, so the two agree. Read the table as shares, and scale the sum down by the ratio 0.79/0.84
when you compare a resized design with the sample row.

The table predates the crossed bases and Q3 as six units, and ``make spread`` was not run again.
With the bases crossed, an offset of N1 and N2 moves half of each array up and half down, so it
reaches ΔVBE only in second order, and six Q3 units average their area spread over three times
as many instances. The sign-off's 30 samples gave σ/μ = 0.74 % in the whole run of 2026-12-25 at
commit acbb37c.

Almost all of each group's spread comes from one parameter:

.. list-table:: Move of Vref for a one-sigma group shift (mV)
   :header-rows: 1

   * - Group
     - Threshold
     - Length
     - Mobility
     - Width or area
   * - Q1
     - 
     - 
     - 
     - −6.79
   * - Q2
     - 
     - 
     - 
     - +2.09
   * - Q3
     - 
     - 
     - 
     - −2.01
   * - P3
     - −2.75
     - −0.27
     - +0.11
     - +0.05
   * - P2
     - +1.99
     - +0.18
     - −0.15
     - +0.03
   * - P1
     - −0.97
     - −0.14
     - −0.15
     - 0.00
   * - N1
     - +0.13
     - +0.01
     - −0.22
     - +0.04
   * - N2
     - −0.41
     - −0.13
     - −0.06
     - −0.18
   * - ML
     - 0.00
     - −0.20
     - 0.00
     - −0.23
   * - stack
     - −0.12
     - −0.18
     - −0.21
     - −0.18

Note that moves below about 0.2 mV are at the noise floor of the bench. VREF still drifts by
−170 to +250 uV over the last tenth of the power-up, and that drift changes from run to run
with the smallest change of the circuit. The ML and stack rows are therefore zero within the
noise. The leakage units, although they carry the current, hardly spread, because ML and every
stack unit are the same device at the same density.

P2 acts through both copies. Its threshold moves P1's current and P3's current the same way,
so its part is about P1's plus P3's, with opposite signs.

The Q1 figure agrees with a hand estimate: 10 % over √24 instances is 2.0 % of Q1's area,
VT·2.0 % is 0.53 mV of ΔVBE, and the stack multiplies it by twelve.

Sizes for 0.8 %
---------------

The aim is σ/μ ≤ 0.8 %, which is 7.8 mV at 0.98 V. The sample row gives 0.79 % and the sum of
the table 0.84 %, so the design sits at the aim with no margin. The figures below scale the
table (the npn13G2 area by the square root of the instance count, the MOS threshold by the
square root of the gate area). They were not simulated.

.. list-table:: Resizing options
   :header-rows: 1

   * - Change
     - Sum of the table
     - Scaled to the sample row
     - Cost
   * - Q1 and Q2 doubled to 48 and 384 units
     - 0.67 %
     - 0.63 %
     - See below
   * - P3 at four times its gate area
     - 0.80 %
     - 0.76 %
     - 1,800 um² more gate on PG
   * - P1 and P2 at twice their gate area
     - 0.83 %
     - 0.78 %
     - 4,800 um² more gate on PG

Doubling Q1 and Q2 is the only change that gives a clear margin. Its costs are as follows:

- The ratio stays 1:8, so ΔVBE and the TC stay in place to first order. The density halves,
  so the base-current shortfall of ΔVBE grows (``doc/notes/base-current.rst``), and the tc
  bench must confirm the TC.
- C1 must keep Q2's count of collector junctions, so its dummies double to 336. With the
  banks doubled too, to keep the FAST density, the core array gains 384 Nx = 1 units and the
  bank array 384 Nx = 8 units, roughly a quarter more area on the drawn core, and each
  simulation carries about 600 more npn13G2 instances.
- Twice the junction capacitance sits on C1 and X, which slows the power-up and the mode
  edges that already miss their rows.

P3 at four times its area keeps its ratio to P2 with seven 35u/10u devices in series. The TC
does not move. PG already sets the FAST-to-sleep swing and its recovery, and it would carry a
third more gate.

What was not run
----------------

None of the resized designs was simulated. The sample figure comes from the CI run named
above, not from a run made for this note. The equal-sensitivity assumption for the four series devices of P1, P2 and P3 and
the linearity of the one-sigma moves were not checked by separate runs. The remaining devices
were drawn with four seeds only, which bounds their part but does not measure it closely.
