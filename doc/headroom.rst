Headroom of the conveyor
========================

The node voltages below are from bench ``headroom`` (``signoff sim signoff/argon_tone.toml headroom
--corner slow_cold --samples 0`` and ``--corner fast_hot``), on the whole circuit at code 32, 40 us
after power-up, with ``cccii`` extracted from its layout and the other blocks simulated from their
schematics. They were read once for this record, on the core of the record "Least NPN VCE, attempt
6". slow_cold is ss, 2.3 V, -40 C with wcs resistors, capacitors and HBTs; fast_hot is ff, 2.7 V,
95 C with bcs.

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
     - 1.078
     - 1.074
   * - X = Z
     - 1.079
     - 1.074
   * - VREF
     - 1.078
     - 1.074
   * - OUT
     - 1.788
     - 1.524
   * - I0 mirror input (IIN)
     - 1.315
     - 1.811
   * - input follower emitter (bottom)
     - 0.306
     - 0.477
   * - level diode stack, middle
     - 1.079
     - 1.074
   * - level driving the pull-up pair
     - 1.852
     - 1.671
   * - input NPN collector
     - 0.927
     - 0.919
   * - pull-up pair collector
     - 1.383
     - 1.782
   * - pull-up cascode base
     - 2.171
     - 2.402
   * - pull-up cascode collector
     - 1.967
     - 2.164
   * - Z-mirror input
     - 1.970
     - 2.169
   * - Z-mirror gate, also the output cascode's gate
     - 1.243
     - 1.684
   * - Z output cascode source
     - 1.969
     - 2.165
   * - shift NPN emitter (shift_foot)
     - 0.470
     - 1.086
   * - NMOS sink gate
     - 0.782
     - 0.650
   * - NMOS sink cascode gate
     - 1.737
     - 1.444

The Z-mirror input keeps 0.33 V across it at slow_cold and 0.53 V at fast_hot, and the output
cascode's source sits within 5 mV of the mirror input, so both mirror devices see the same VSD. The
pull-up pair has the least headroom at slow_cold: 0.305 V collector to emitter.

VCE of every NPN
----------------

Devices that share their nodes are listed once.

.. list-table::
   :header-rows: 1

   * - Device
     - slow_cold (V)
     - fast_hot (V)
   * - ptat small side (12 devices)
     - 0.846
     - 0.661
   * - ptat large side (96 devices)
     - 0.802
     - 0.597
   * - ptat cascode-gate diode
     - 0.742
     - 0.539
   * - vref reference diode
     - 0.770
     - 0.593
   * - vref shunt
     - 1.078
     - 1.074
   * - cccii input follower
     - 0.622
     - 0.442
   * - cccii lower level diode
     - 0.773
     - 0.597
   * - cccii upper level diode
     - 0.773
     - 0.597
   * - cccii pull-up pair (two devices)
     - 0.305
     - 0.708
   * - cccii pull-up cascode
     - 0.584
     - 0.382
   * - cccii Z-mirror shift cascode
     - 0.773
     - 0.597

Every NPN stays under the 1.0 V design target at the operating point except the VREF shunt, whose
collector is VREF itself (1.08 V). The transients of bench ``vce`` cover the ramp and the EN and
VDDD events.

Trimmed part over temperature and supply
----------------------------------------

At 2.3 V the pull-up pair and its cascode share the room between X and the cascode collector, which
the Z-mirror input sets. Bench ``trim`` reads the least VCE of the loop and cascode NPNs, the
Z-mirror input's VSD and the output cascode's VSD less its VDsat on the trimmed part at -40, 27 and
95 C, at every corner and supply. In the whole ``signoff run signoff/argon_tone.toml`` of this
landing (extracted core):

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - Least
     - Where
   * - least NPN VCE (npn_vce_least, 0.25 V)
     - 0.291 V
     - fast_hot, 2.3 V, -40 C, code 3; 0.293 V at slow_cold, 2.3 V, -40 C, code 53
   * - the same with mismatch (npn_vce_least_mismatch_slow_cold, 8 samples)
     - 0.278 V
     - slow_cold sample 8, 2.3 V, -40 C
   * - Z-mirror input VSD (z_mirror_vsd, 0.30 V)
     - 0.318 V
     - fast_hot, -40 C
   * - output cascode VSD less VDsat (z_cascode_margin, 0.1 V)
     - 0.540 V
     - slow_cold, 2.3 V, 95 C

At ss and 95 C the room that the mirror input leaves above X is wide enough for both NPNs (0.300 V
least at 2.3 V); at -40 C the pair and the cascode split it through the two followers at the
cascode's base.
