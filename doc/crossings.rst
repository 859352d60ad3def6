Crossings
=========

Each block's shortest bench was run once at four corners beyond the specification's three, from
``crossings/argon_tone.toml``, which includes the project's configuration and adds them. CI does not
run it. The figures below are from ``make crossings``, which runs ``signoff sim
crossings/argon_tone.toml BENCH --corner CORNER --samples 0`` for the benches references, dac,
cccii, buffer and levels. ``cccii`` was extracted from its layout as drawn then, with the kit's
self-heating on as the extraction writes it, and its bench sets a chgtol of 0.1 fC; every other block
is simulated from its schematic.

The figures are from ``make crossings`` on the tree of this landing, after the PTAT pair became 1:12,
VREF's bias mirrors were enlarged and the core was rerouted with its two-follower cascode base.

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
     - **131.2**
     - 61.5
     - **127.1**
     - 64.2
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
     - 1.066
     - 1.023
     - 1.067
     - 1.023
   * - Z-mirror input VSD at I0 = 2.1 uA, V
     - 0.575
     - 0.414
     - 0.552
     - 0.430
   * - Least NPN VCE in the conveyor, V
     - 0.297
     - 0.229
     - 0.442
     - 0.240
   * - alpha at 100 kHz
     - 0.991
     - 0.999
     - 0.994
     - 0.996
   * - X-port phase at 1.154 MHz, deg (x_port_phase, -0.4 to 0.4, a row of the drawn core)
     - **0.466**
     - 0.252
     - 0.236
     - 0.276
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
     - 1.81
     - 1.53
     - 2.93
   * - ENH with VDDD off, V
     - 1.3e-8
     - 1.5e-10
     - 1.0e-7
     - 3.6e-12

Every block works at every crossing. Three rows are missed, all where the corner is hot and the
resistors are wcs, so that the currents biased over rppd are lowest while the devices' gm per current
is lowest too:

- buffer_pole: 12.6 MHz at ss_hot and 15.6 MHz at ff_wcs against 17 MHz. The follower runs in weak
  inversion, so its gm is its current over n VT and falls with heat; the pole would need about 35%
  more follower current at ss_hot.
- vref_impedance: 131.2 and 127.1 Ohm against 100 Ohm. The follower loop's shunt and its gain fall
  the same way.
- x_port_phase: 0.466 deg at ss_hot against 0.4 deg, on the drawn core. The loop's lag grows as its
  NPNs' gm falls with I0 at wcs and with heat; the row's limit was set from the schematic's margin at
  the specification's corners, where the drawn core gives 0.18 to 0.35 deg.

The first two need more supply current, and supply_current has about 1.3 uA of room at code 63, so
neither is mended; the third would need the loop's lag taken out of the core. All three misses are
listed in ``signoff/pending``. The least NPN VCE of the conveyor bench at ff_cold (0.229 V) and
ss_bcs (0.240 V) is the pull-up pair at -40 C and 2.3 V, the case of row npn_vce_least at slow_cold.
