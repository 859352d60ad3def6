Headroom of the conveyor
========================

The node voltages below are from bench ``headroom`` (``signoff sim signoff/argon_tone.toml headroom
--corner slow_cold`` and ``--corner fast_hot``), on the schematic of the whole circuit at code 32,
40 us after power-up. They were read once for this record. slow_cold is ss, 2.3 V, -40 C with wcs
resistors, capacitors and HBTs; fast_hot is ff, 2.7 V, 95 C with bcs.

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
     - 1.078
   * - X = Z
     - 1.081
     - 1.078
   * - VREF
     - 1.080
     - 1.078
   * - OUT
     - 1.791
     - 1.529
   * - I0 mirror input (IIN)
     - 1.230
     - 1.666
   * - input follower emitter (bottom)
     - 0.309
     - 0.483
   * - level diode stack, middle
     - 1.081
     - 1.078
   * - level driving the pull-up pair
     - 1.853
     - 1.673
   * - input NPN collector
     - 1.166
     - 1.361
   * - pull-up pair collector
     - 1.407
     - 1.672
   * - pull-up cascode base
     - 2.193
     - 2.290
   * - pull-up cascode collector
     - 2.045
     - 2.331
   * - Z-mirror input
     - 2.052
     - 2.343
   * - Z-mirror gate
     - 1.281
     - 1.748
   * - Z output cascode source
     - 1.412
     - 1.900
   * - Z output cascode gate
     - 0.509
     - 1.152

The pull-up pair has the least headroom: 0.33 V collector to emitter at slow_cold, enough to keep
it out of saturation at its few microamperes. Its cascode's base sits 0.15 V above its collector at
slow_cold, a forward bias too small to conduct.

VCE of every NPN
----------------

The eight 8x devices of the PTAT pair share their nodes, and so do the two devices of the pull-up
pair, so one of each is listed.

.. list-table::
   :header-rows: 1

   * - Device
     - slow_cold (V)
     - fast_hot (V)
   * - ptat Q1
     - 0.847
     - 0.661
   * - ptat Q8 (eight devices)
     - 0.801
     - 0.597
   * - ptat cascode-gate diode
     - 0.742
     - 0.539
   * - vref reference diode
     - 0.771
     - 0.594
   * - vref shunt
     - 1.080
     - 1.078
   * - cccii input follower
     - 0.857
     - 0.878
   * - cccii lower level diode
     - 0.772
     - 0.595
   * - cccii upper level diode
     - 0.772
     - 0.595
   * - cccii pull-up pair (two devices)
     - 0.326
     - 0.594
   * - cccii pull-up cascode
     - 0.638
     - 0.659
   * - cccii Z-mirror level shift
     - 0.771
     - 0.596
   * - cccii Z-mirror shift cascode
     - 0.771
     - 0.596

Every NPN stays under the 1.0 V design target at the operating point except the VREF shunt, whose
collector is VREF itself (1.08 V). The transients of bench ``vce`` cover the ramp and the EN and
VDDD events.
