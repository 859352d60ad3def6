No operating point of the whole circuit with the extracted core
===============================================================

With ``cccii`` extracted from its layout, the .ac benches found no operating point from the
power-up state at most corners and samples. ngspice went to NaN ("the temperature limiting
function received NaN") and fell back to its transient op, which the benches refuse.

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

Fix: the loop row is drawn without NPN dummies. The matching that the plan asks of them stays open
in ``signoff/pending`` until the extracted netlist keeps ``selft=0``. Each nodeset selection is
also tried with KLU before the default solver: in an earlier slow_cold case KLU converged where the
default solver did not.
