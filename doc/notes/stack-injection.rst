Off banks bend the stack in sleep
=================================

In the first cut the sleep-mode VREF at typical was 0.974 V and the FAST one 0.960 V, a mode
shift of 1.5 %. In sleep the twelve stack units did not drop equal voltages: the lowest dropped
53.1 mV and the highest 51.1 mV, while every FAST position dropped 51.1 mV. Runs of the same
power-up with parts of the banks taken out gave:

.. list-table::
   :header-rows: 1

   * - Stack banks in the run
     - Sleep VREF
     - Lowest and highest unit
   * - none
     - 0.961 V
     - 51.2 and 51.2 mV
   * - banks and switches, bank gates floating (first cut)
     - 0.974 V
     - 53.1 and 51.1 mV
   * - banks with their gates pulled to the lower node, no switches
     - 0.974 V
     - 53.0 and 51.2 mV
   * - switches only, banks shorted
     - 0.966 V
     - 51.9 and 51.3 mV

The cause is the sg13_hv NMOS devices that hang on the stack nodes. In the kit's model each of
them feeds tens of femtoamperes into its drain and source nodes (a 1 um device at negative VGS
gave −8 fA at 70 C), so the lower units carry more than P3's current. In FAST the same currents
are nine times smaller against the stack current, which is why the modes differ.

Holding each off bank's gate at its lower node with a further sg13_hv NMOS (gate on FASTL) was
tried. It left the sleep VREF at 0.972 V with the same bend, and it made every sleep transient
wander by several millivolts, so the settled checks failed. It is not in the design. The shift
stays listed in ``signoff/pending``. A switch whose leakage does not reach the stack, or a stack
that tolerates it, is still to be found.
