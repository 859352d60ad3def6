No operating point of the whole circuit with the extracted core
===============================================================

With ``cccii`` extracted from its layout in every bench, a whole run of ``signoff/argon_tone.toml``
failed where the same circuit with the schematic core converges. ngspice found no operating point
for the trim at slow_cold, 2.7 V and 95 C with either solver ("the temperature limiting function
received NaN"), the sweep at slow_cold and fast_hot and one tt mismatch sample of the trim did not
finish within 30 minutes, and the vce bench's EN fall at tt and -40 C stopped with a timestep too
small. The run took 67 minutes.

The extracted core differs from the schematic in three ways: its wiring capacitance, the three
shorted dummy npn13G2 at the ends of the loop row, and self-heating. The extracted netlist writes
each npn13G2 with ``nx`` alone, so the kit's default ``selft=1`` is on, where the schematic sets
``selft=0``. On copies of one failing deck (tt, 2.5 V, trimmed code, 27 C):

.. list-table::
   :header-rows: 1

   * - Extracted core
     - Operating point
   * - as extracted, KLU or the default solver
     - none
   * - as extracted, with itl1=1000, gmin=1e-10, or smaller pivot tolerances
     - none
   * - selft=0 on the three dummies alone
     - none
   * - selft=0 on every extracted npn13G2, dummies kept
     - found
   * - the three dummies removed, self-heating on
     - found in 3 s with either solver

Leaving the dummies out helped that deck, but the run without them still failed at slow_cold,
2.7 V and 95 C. The cause that the decks share is the self-heating that the extraction switches
back on.

Fix: the whole circuit's rows simulate ``cccii`` from its schematic, and the drawn core is judged
on its extracted netlist by ``signoff/cccii.toml`` (DRC, LVS and conveyor_rx at the three corners).
The whole-circuit rows on the extracted core stay open in ``signoff/pending`` with a ``tool:``
reason. Each nodeset selection is also tried with KLU before the default solver.
