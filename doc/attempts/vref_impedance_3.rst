VREF impedance, attempt 3: the follower loop's currents
=======================================================

The top source (17 uA) feeds VREF, the follower PMOS and the NPN shunt; the follower's sink (4 uA)
is a copy of the PTAT current. Bench ``references`` at slow_cold, schematic, in a scratch copy:

.. list-table::
   :header-rows: 1

   * - top source
     - follower sink
     - VREF impedance at 10 MHz (Ohm)
   * - 13 uA
     - 8 uA
     - 254.3
   * - 17 uA
     - 2 uA
     - 109.4
   * - 17 uA
     - 4 uA (as built)
     - 108.8
   * - 19 uA
     - 2 uA
     - 96.1

19 uA with 2 uA meets the row, with 64 to 68 degrees of phase margin in the follower loop and at
most 11.3% overshoot (bench ``step`` at the three corners). It takes the supply current at code 63
and tt to 100.41 uA (bench ``idle``), over row supply_current's 100 uA, because the top source is
the loop's only draw from VDD. The impedance follows the shunt's current, and the part has no
2 uA to give it elsewhere: the buffer's follower sits 2.4 uA above row buffer_current at slow_cold.
The design keeps 17 uA with 4 uA.
