Headroom of the conveyor
========================

The node voltages below are from bench ``headroom`` (``signoff sim signoff/argon_tone.toml headroom
--corner slow_cold`` and ``--corner fast_hot``), on the whole circuit at code 32, 40 us after
power-up, with ``cccii`` extracted from its layout and the other blocks simulated from their
schematics. They were read once for this record, with the cascode base set by two followers (the
note "Pull-up pair saturated at ff and -40 C, its cascode at ss and 95 C"). slow_cold is ss, 2.3 V,
-40 C with wcs resistors, capacitors and HBTs; fast_hot is ff, 2.7 V, 95 C with bcs.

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
     - 1.079
     - 1.073
   * - X = Z
     - 1.080
     - 1.074
   * - VREF
     - 1.079
     - 1.073
   * - OUT
     - 1.790
     - 1.524
   * - I0 mirror input (IIN)
     - 1.315
     - 1.811
   * - input follower emitter (bottom)
     - 0.307
     - 0.476
   * - level diode stack, middle
     - 1.080
     - 1.074
   * - level driving the pull-up pair
     - 1.853
     - 1.671
   * - input NPN collector
     - 1.099
     - 1.381
   * - pull-up pair collector
     - 1.327
     - 1.700
   * - pull-up cascode base
     - 2.114
     - 2.320
   * - pull-up cascode collector
     - 1.904
     - 2.026
   * - Z-mirror input
     - 1.913
     - 2.043
   * - Z-mirror gate
     - 1.113
     - 1.451
   * - Z output cascode source
     - 1.255
     - 1.614
   * - Z output cascode gate
     - 0.340
     - 0.854

The pull-up pair has the least headroom: 0.25 V collector to emitter at slow_cold.
The Z-mirror input keeps 0.39 V across it at slow_cold and 0.66 V at fast_hot (row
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
     - 0.793
     - 0.584
   * - ptat cascode-gate diode
     - 0.742
     - 0.539
   * - vref reference diode
     - 0.770
     - 0.593
   * - vref shunt
     - 1.079
     - 1.073
   * - cccii input follower
     - 0.792
     - 0.905
   * - cccii lower level diode
     - 0.773
     - 0.597
   * - cccii upper level diode
     - 0.773
     - 0.597
   * - cccii pull-up pair (two devices)
     - 0.247
     - 0.626
   * - cccii pull-up cascode
     - 0.578
     - 0.326
   * - cccii Z-mirror shift cascode
     - 0.772
     - 0.597

Every NPN stays under the 1.0 V design target at the operating point except the VREF shunt, whose
collector is VREF itself (1.08 V). The transients of bench ``vce`` cover the ramp and the EN and
VDDD events.

Pull-up pair and cascode of the trimmed part
--------------------------------------------

At 2.3 V the pull-up pair and its cascode share the room between X and the cascode collector, which
the Z-mirror input sets. The trimmed codes are about 0 to 4 at fast_hot and 50 to 58 at slow_cold,
so the same bench was run at the corners' edges with the code, temperature and supply given by
``--at`` (for example ``--corner fast_hot --at vdd=2.3 --at temp=-40 --at code=1``), on the extracted
core.

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Pull-up pair (V)
     - Cascode (V)
     - Room (V)
     - Z-mirror input VSD (V)
   * - ff, -40 C, 2.3 V
     - 1
     - 0.261
     - 0.644
     - 0.905
     - 0.316
   * - ss, 95 C, 2.3 V
     - 55
     - 0.254
     - 0.213
     - 0.467
     - 0.711
   * - ss, -40 C, 2.3 V
     - 55
     - 0.221
     - 0.548
     - 0.769
     - 0.438
   * - ff, 95 C, 2.7 V
     - 1
     - 0.628
     - 0.478
     - 1.105
     - 0.509

The follower from X sets the pair's VCE where the room is wide, at ff and -40 C; the follower from
the Z-mirror gate takes the cascode base down where the mirror input takes more, at ss and 95 C.
