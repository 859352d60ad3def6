No operating point of the whole circuit with the extracted core
===============================================================

With ``cccii`` extracted from its layout in every bench, a whole run of ``signoff/argon_tone.toml``
failed where the same circuit with the schematic core converges. ngspice found no operating point
for the trim at slow_cold, 2.7 V and 95 C with either solver ("the temperature limiting function
received NaN"), the sweep at slow_cold and fast_hot and one tt mismatch sample of the trim did not
finish within 30 minutes, and the vce bench's EN fall at tt and -40 C stopped with a timestep too
small. The run took 67 minutes.

The extracted core differed from the schematic in three ways: its wiring capacitance, three shorted
dummy npn13G2 at the ends of the loop row, and self-heating. Two of them are causes.

Self-heating. The extracted netlist writes each npn13G2 with ``nx`` alone, so the kit's default
``selft=1`` is on there, where the schematic sets ``selft=0`` (the note "npn13G2 thermal node gave
NaN in the operating point"). On copies of one failing deck (tt, 2.5 V, trimmed code, 27 C):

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

The dummies. With self-heating off everywhere, the sweep at fast_hot still found no operating point
at codes 1 and 2 with any nodeset selection or solver, and the trim at slow_cold needed minutes for
each one. On the sweep's deck at code 0 (fast_hot), Newton's method failed even from nodesets equal
to the converged solution; it converged from them once the three dummies were taken out, and with a
shorted npn13G2 added to the schematic core it failed again. A lone npn13G2 with its terminals
shorted fails Newton's method at 27 and 95 C and converges at -40 C, with or without self-heating;
one with its collector at VDD fails at 95 C too. In a copy of the kit's model card, leaving out
``hrcf`` alone made the shorted one converge at 95 C. ngspice's gmin stepping sometimes recovers, but not at every code.

Fix:

- Every deck that simulates the whole circuit sets the kit's default to ``selft=0`` (``alterparam
  npn13G2 selft=0`` and ``reset``, before its first analysis), as the schematic has it. The block
  bench ``cccii`` keeps the kit's default, so ``signoff/cccii.toml`` judges the core alone with
  self-heating on.
- The loop row has no zero-current NPN: the cascode NPN and the Z-mirror shift NPN, which carry
  2 I0 and I0, stand at its ends in place of the dummies, so each of the five loop NPNs still has an
  npn13G2 on both sides at the same pitch. The core's area is unchanged (11910 um2).

Every row of ``signoff/argon_tone.toml`` then simulates the extracted core.
