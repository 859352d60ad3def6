Headroom of the conveyor
========================

The node voltages below are from bench ``headroom`` (``signoff sim signoff/argon_tone.toml headroom
--corner slow_cold`` and ``--corner fast_hot``), on the whole circuit at code 32 with every block,
``cccii`` included, simulated from its schematic, 40 us after power-up. They were read once for this
record, with the 16u Z-mirror shift. slow_cold is ss, 2.3 V, -40 C with wcs resistors, capacitors
and HBTs; fast_hot is ff, 2.7 V, 95 C with bcs.

Conveyor stack
--------------

.. list-table::
   :header-rows: 1

   * - Node
     - slow_cold (V)
     - fast_hot (V)
   * - VDD
     - 2.300
     - 2.700
   * - Y
     - 1.080
     - 1.077
   * - X = Z
     - 1.080
     - 1.077
   * - VREF
     - 1.080
     - 1.077
   * - OUT
     - 1.790
     - 1.528
   * - I0 mirror input (IIN)
     - 1.313
     - 1.809
   * - input follower emitter (bottom)
     - 0.308
     - 0.480
   * - level diode stack, middle
     - 1.081
     - 1.077
   * - level driving the pull-up pair
     - 1.853
     - 1.675
   * - input NPN collector
     - 1.093
     - 1.232
   * - pull-up pair collector
     - 1.320
     - 1.520
   * - pull-up cascode base
     - 2.107
     - 2.140
   * - pull-up cascode collector
     - 1.896
     - 2.017
   * - Z-mirror input
     - 1.905
     - 2.035
   * - Z-mirror gate
     - 1.104
     - 1.443
   * - Z output cascode source
     - 1.248
     - 1.605
   * - Z output cascode gate
     - 0.332
     - 0.845

The pull-up pair has the least headroom: 0.24 V collector to emitter at slow_cold.
The Z-mirror input keeps 0.39 V across it at slow_cold and 0.67 V at fast_hot (row
z_mirror_vsd judges it at the trimmed code at -40, 27 and 95 C).

VCE of every NPN
----------------

Devices that share their nodes are listed once.

.. list-table::
   :header-rows: 1

   * - Device
     - slow_cold (V)
     - fast_hot (V)
   * - ptat Q1 (four devices)
     - 0.846
     - 0.661
   * - ptat Q8 (32 devices)
     - 0.802
     - 0.597
   * - ptat cascode-gate diode
     - 0.742
     - 0.539
   * - vref reference diode
     - 0.771
     - 0.594
   * - vref shunt
     - 1.080
     - 1.077
   * - cccii input follower
     - 0.785
     - 0.752
   * - cccii lower level diode
     - 0.773
     - 0.597
   * - cccii upper level diode
     - 0.773
     - 0.597
   * - cccii pull-up pair (two devices)
     - 0.240
     - 0.443
   * - cccii pull-up cascode
     - 0.576
     - 0.497
   * - cccii Z-mirror shift cascode
     - 0.772
     - 0.597

Every NPN stays under the 1.0 V design target at the operating point except the VREF shunt, whose
collector is VREF itself (1.08 V). The transients of bench ``vce`` cover the ramp and the EN and
VDDD events.
