Crossings
=========

Each block's shortest bench was run once at four corners beyond the specification's three, from
``crossings/argon_tone.toml``, which includes the project's configuration and adds them. CI does not
run it. The figures below are from ``make crossings``, which runs ``signoff sim
crossings/argon_tone.toml BENCH --corner CORNER --samples 0`` for the benches references, dac,
cccii, buffer and levels. ``cccii`` was extracted from its layout as drawn then, with the kit's
self-heating on as the extraction writes it, and its bench sets a chgtol of 0.1 fC; every other block
is simulated from its schematic.

The figures are from ``make crossings`` on the tree of this landing, with the PTAT pair at 1:8 and the
core resized and redrawn for headroom (record "Least NPN VCE, attempt 6").

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBTs
     - VDD (V)
     - Temperature (C)
   * - ss_hot
     - ss
     - wcs
     - 2.3
     - 95
   * - ff_cold
     - ff
     - bcs
     - 2.3
     - -40
   * - ff_wcs
     - ff
     - wcs
     - 2.7
     - 95
   * - ss_bcs
     - ss
     - bcs
     - 2.3
     - -40

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_hot
     - ff_cold
     - ff_wcs
     - ss_bcs
   * - VREF, V (vref_level, 1.05 to 1.10)
     - 1.083
     - 1.072
     - 1.084
     - 1.072
   * - VREF impedance at 10 MHz, Ohm (vref_impedance, 100)
     - **131.3**
     - 61.5
     - **127.2**
     - 64.3
   * - IDAC, uA
     - 1.134
     - 0.880
     - 1.134
     - 0.880
   * - DAC DNL, LSB (dac_dnl is a mismatch row; nominal here)
     - 0.0006
     - 0.0002
     - 0.0004
     - 0.0004
   * - I0 at codes 0 and 63 over code 32
     - 0.529, 1.456
     - 0.529, 1.456
     - 0.529, 1.456
     - 0.529, 1.456
   * - conveyor_rx (0.95 to 1.10)
     - 1.064
     - 1.020
     - 1.062
     - 1.021
   * - Z-mirror input VSD at I0 = 2.1 uA, V
     - 0.446
     - 0.377
     - 0.462
     - 0.359
   * - Least NPN VCE in the conveyor, V
     - 0.352
     - 0.289
     - 0.466
     - 0.308
   * - alpha at 100 kHz
     - 0.989
     - 0.996
     - 0.991
     - 0.995
   * - X-port phase at 1.154 MHz, deg (x_port_phase, -0.4 to 0.4, a row of the drawn core)
     - -0.196
     - -0.148
     - -0.021
     - -0.237
   * - Buffer pole, MHz (buffer_pole, 17)
     - **12.6**
     - 29.0
     - **15.6**
     - 26.5
   * - Buffer gain (buffer_gain, 0.9)
     - 0.942
     - 0.972
     - 0.953
     - 0.970
   * - Buffer follower current, uA (buffer_current, 8)
     - 10.2
     - 17.5
     - 12.7
     - 16.1
   * - ENH delay after EN, ns
     - 2.96
     - 1.82
     - 1.53
     - 2.94
   * - ENH with VDDD off, V
     - 1.3e-8
     - 1.5e-10
     - 1.0e-7
     - 3.6e-12

Every block works at every crossing. Two rows are missed, both where the corner is hot and the
resistors are wcs, so that the currents biased over rppd are lowest while the devices' gm per current
is lowest too:

- buffer_pole: 12.6 MHz at ss_hot and 15.6 MHz at ff_wcs against 17 MHz. The follower runs in weak
  inversion, so its gm is its current over n VT and falls with heat; the pole would need about 35%
  more follower current at ss_hot.
- vref_impedance: 131.3 and 127.2 Ohm against 100 Ohm. The follower loop's shunt and its gain fall
  the same way.

Both need more supply current, and supply_current has about 1.3 uA of room at code 63, so neither
is mended; both misses are listed in ``signoff/pending``. The drawn core's X-port phase, 0.466 deg at
ss_hot on the core before, is -0.196 deg there now: the layout's coupling into ``level`` was taken
out (note "Coupling into level, not its load, lagged the loop"). The least NPN VCE of the conveyor
bench, 0.289 V at ff_cold, is the pull-up pair at -40 C and 2.3 V.
