Least NPN VCE, attempt 1: the Z-mirror sizes
============================================

Row npn_vce_least asks for 0.25 V across every loop and cascode NPN of the trimmed part, and row
z_mirror_vsd for 0.30 V across the Z-mirror input. At slow_cold and 2.3 V the part gave 0.2180 V
at -40 C (the pull-up pair) and 0.2081 V at 95 C (the cascode), while the mirror input kept
0.3337 V at fast_hot and -40 C (bench ``trim``, schematic).

The mirror input's VSD is its VSG at 3 I0 less the shift's VSG at I0. The thresholds cancel; what
is left is the input's overdrive less the shift's, which is negative in weak inversion. The input's
overdrive grows with I0, which is PTAT and trimmed highest at ss (1.17 uA at fast_hot and -40 C,
3.40 uA at slow_cold and 95 C), and with the mobility's fall with heat, so the VSD grew from 0.334
to 0.720 V between those two ends and left 0.458 V for both pull-up NPNs at ss and 95 C. The row
needs the VSD to shrink at ss and 95 C without shrinking at ff and -40 C.

Each size moves both ends. On operating points of ``cccii`` alone with I0 and VREF of the trimmed
part (a scratch deck outside the project, schematic, within 4 mV of bench ``trim``), for every mV
lost at ff and -40 C, a wider input gains 2.4 mV at ss and 95 C and a narrower shift 2.0 mV. A
shorter shift at the same W/L works the other way round: from 16u/1u to 8u/0.5u it added 43 mV at
ff and -40 C and only 20 mV at ss and 95 C. So the input and output go from 3u/2u to 6u/2u, which
cuts the hot overdrive, and the shift from 16u/1u to 20u/0.45u, which puts back the VSD at ff and
-40 C.

The wide input needs less VSG, so the mirror gate sits higher and takes the cascode base up with
it through the follower from the mirror gate, which sets the base at ss; the room gained went to
the pull-up pair. That follower therefore goes from 2u/1.5u to 3u/1.5u, which lowers the base and
balances the pair at -40 C against the cascode at 95 C. The mirror switch goes from 4u to 12u,
since at 4u it dropped 40 mV at ss and 95 C.

The first cut (5u/2u mirror devices, a 20u/0.5u shift, the 3u/1.5u follower and the 12u switch) met
both rows in bench ``trim`` (least VCE 0.2597 V at slow_cold, VSD 0.3367 V at fast_hot, both 2.3 V),
but bench ``vce`` at fast_hot
(``signoff sim signoff/argon_tone.toml vce --corner fast_hot --samples 0 --schematic``)
gave 1.741 V across the cascode as EN fell at -40 C, against 1.5 V. The wide switch
keeps the mirror input's charge on the cascode collector while the power-down pulls the base down.
The collector's power-down switch ``XNoff_cascode_collector`` therefore goes from 1u/0.5u to
3u/0.5u. On the scratch deck of ``cccii`` alone (ff, -40 C, 2.7 V, EN falling with C2 charged) the
cascode's peak was 1.615 V with the old sizes, 1.800 V with the first cut and 1.148 V with the sizes
below.

Bench ``trim`` at 2.3 V, schematic (``signoff sim signoff/argon_tone.toml trim --corner C
--samples 0 --at vdd=2.3 --schematic``):

.. list-table::
   :header-rows: 1

   * - Condition
     - Z-mirror VSD before (V)
     - after (V)
     - Least VCE before (V)
     - after (V)
   * - slow_cold, -40 C
     - 0.4468
     - 0.3868
     - 0.2180
     - 0.2777
   * - slow_cold, 27 C
     - 0.5760
     - 0.4782
     - 0.2338
     - 0.3137
   * - slow_cold, 95 C
     - 0.7199
     - 0.5806
     - 0.2081
     - 0.2748
   * - fast_hot, -40 C
     - 0.3337
     - 0.3290
     - 0.2586
     - 0.2883
   * - fast_hot, 27 C
     - 0.4277
     - 0.3962
     - 0.3076
     - 0.3542
   * - fast_hot, 95 C
     - 0.5322
     - 0.4717
     - 0.3283
     - 0.3347

The least VCE is the pull-up pair at -40 C and the cascode at 95 C, as before. The trimmed code
moves from 55 to 54 at slow_cold and stays 4 at fast_hot. f0 after the trim is -0.66% and +0.44%,
the drift 2.26% and 1.70% (2.71% and 1.63% before), and the gain at f0 0.702 to 0.717 at slow_cold
(0.700 to 0.718 before). The mirror gate now sits higher, so the output cascode ``XPz_cascode`` has
more VSD at ss: 0.27 V at -40 C where it had 0.14 V (scratch deck).

Bench ``cccii`` on the schematic at tt, slow_cold and fast_hot:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - conveyor_rx
     - 1.041, 1.031, 1.051
     - 1.040, 1.029, 1.049
   * - X-port phase at 1.154 MHz (deg)
     - +0.042, +0.108, -0.070
     - +0.009, +0.035, -0.100
   * - Z over X, phase at 1.154 MHz (deg)
     - -1.51, -1.40, -1.71
     - -2.12, -1.87, -2.40
   * - Z overshoot on a 1 mV step at X (%)
     - 1.6, 1.7, 1.6
     - 1.3, 2.4, 1.2
   * - Peak VCE, EN rising then falling (V)
     - 1.146, 0.954, 1.397
     - 1.135, 0.954, 1.381

The wider mirror gates add 0.5 to 0.7 degree of lag to the current transfer. Bench ``idle`` at tt
gives 88.82 and 98.74 uA at codes 32 and 63, as before: no current changed.

At slow_cold and 2.5 V (bench ``trim`` with ``--at vdd=2.5``, schematic) the least VCE is 0.444 V at
-40 C and 0.445 V at 27 C; at 95 C the trimmed part found no operating point with any nodeset
selection or solver (the note "No operating point of the trimmed part at ss and 95 C"), so that
figure is unmeasured. A run at fast_hot and 2.7 V was stopped after 27 C (least
VCE 0.538 V, VSD 0.396 V) to free the cores for bench ``vce``.

Bench ``vce`` at fast_hot, schematic, gives 1.5024 V against row npn_vce's 1.5 V: the input NPN
``XQinput`` during the supply ramp with EN high at 95 C, where the old sizes gave 1.4059 V there
and 1.4394 V at worst (``XQpullup_a`` as VDDD returns). The first cut gave 1.4783 V at the same
event. The power-down peak is 1.1088 V and the enable rise 1.4112 V (1.1031 and 1.4383 V before).
The input NPN's collector follows the cascode base through ``XNinput_cascode``, and during the ramp
the higher mirror gate of the 6u/2u mirror probably takes that base up with it; this was not
pursued further.

Outcome: on the schematic rows npn_vce_least and z_mirror_vsd are met at slow_cold and fast_hot,
2.3 V, with 25 mV and 29 mV of margin, but row npn_vce is missed by 2.4 mV at fast_hot, so these
sizes are not ready to build as they stand. The drawn core (``layout/cccii.tcl``) is unchanged
and still has the old sizes, so the rows on the extracted core stand as before until it is
redrawn with:

.. list-table::
   :header-rows: 1

   * - Device
     - Drawn
     - Needed
   * - ``Pz_input``, ``Pz_output``
     - 3u/2u each
     - 6u/2u each
   * - ``Pz_shift``
     - 16u/1u
     - 20u/0.45u
   * - ``Pz_switch``
     - 4u/0.5u
     - 12u/0.5u
   * - ``Pcascode_limit``
     - 2u/1.5u
     - 3u/1.5u
   * - ``Noff_cascode_collector``
     - 1u/0.5u
     - 3u/0.5u
