Coupling into level, not its load, lagged the loop
==================================================

With the I0 mirror back at 8u/4u, the drawn core gave an X-port phase at 1.154 MHz (bench
``cccii``, Z held, extracted core) of +0.252, +0.087 and +0.242 deg at tt, slow_cold and fast_hot,
against -0.039, -0.169 and -0.059 deg on the schematic. The extracted devices alone, with every
wiring capacitor removed, gave +0.066, -0.061 and +0.037 deg: the junction areas that the schematic
lacks take about 0.1 deg, and the wiring took the rest.

Cause: coupling between the loop's moving nets, not capacitance to the supplies. Each extracted
capacitor was removed from the netlist in turn and the phase at tt measured again. All 25 fF of
``level``, the pull-up pair's base, took 0.24 deg, yet its 7.5 fF to VSS took nothing. The rest came
from small capacitors to nets that move with X.

.. list-table:: Phase that one extracted capacitor added at tt, before the fix
   :header-rows: 1

   * - Capacitor
     - fF
     - deg
   * - ``bottom`` to ``shift_foot``, adjacent tracks under the sink array's middle row
     - 3.3
     - +0.083
   * - ``level`` to X, adjacent tracks along the loop row
     - 6.1
     - +0.080
   * - ``level`` to ``pullup_collector``
     - 1.0
     - +0.048
   * - ``level`` to ``shift_foot``
     - 0.46
     - +0.034
   * - ``level`` to ``cascode_base``
     - 1.0
     - +0.030
   * - ``level`` to ``z_cascode``, risers side by side
     - 0.49
     - +0.026
   * - ``level`` to VSS
     - 7.5
     - 0.000

Fix: the layout script orders a channel's tracks where the floorplan asks, so that ``level`` runs
beside nets that do not lag it (the supplies, Y, ``middle``, ``bottom``, ``input_collector``), and
one track stays free between ``bottom`` and ``shift_foot``. Risers that run side by side keep
1.5 um apart, and the riser of ``level`` crosses the Z mirror over its east dummy rather than over
the mirror output. signoff then gave -0.050, -0.186 and -0.065 deg at tt, slow_cold and fast_hot,
within 0.02 deg of the schematic.
