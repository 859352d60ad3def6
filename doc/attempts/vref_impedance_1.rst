VREF impedance, attempt 1: the feedforward capacitor
=====================================================

Row vref_impedance asks for 100 Ohm or less at 10 MHz; slow_cold gave 108.8 Ohm. The flipped
follower's loop crosses unity near 400 MHz, and a capacitor from the shunt base to VREF adds a zero
below that crossover. Runs of bench ``references`` and ``step`` at slow_cold, schematic:

.. list-table::
   :header-rows: 1

   * - XCfeed
     - VREF impedance at 10 MHz (Ohm)
     - follower loop phase margin (deg)
   * - 5 fF
     - 95.5
     - 45 to 48, under loop_phase_margin
   * - 10 fF
     - 108.8
     - 60
   * - 15 fF
     - 122
     - 66 to 69

No value meets both rows. 10 fF is kept.
