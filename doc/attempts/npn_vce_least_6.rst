Least NPN VCE, attempt 6: room above X from the Z mirror, area in the sinks
============================================================================

Attempts 4 and 5 met row npn_vce_least by giving the pull-up pair and its cascode more of the room
that the Z-mirror input leaves above X, but the sigma of f0 at code 32 over the ten tt samples rose
to 1.18 and 1.26%. This attempt takes the room from the Z mirror's own stack and traces the spread
of f0 by device group before it enlarges anything. It is landed.

The circuit
-----------

.. list-table::
   :header-rows: 1

   * - Device
     - As landed before
     - This attempt
     - Why
   * - ``XPz_input``, ``XPz_output``
     - 3u/2u
     - 6.5u/2u
     - lower overdrive, so the input takes less of the room at ss and 95 C
   * - ``XPz_shift``
     - 16u/1u
     - 12u/0.4u
     - the short shift's threshold falls most at ff and cold, where the input needs 0.3 V
   * - ``XPz_cascode``
     - 4u/0.5u, gate one VBE below the mirror gate
     - 36u/0.4u, gate on the mirror gate
     - three times the shift's width at three times its current: its source sits at the mirror
       input's potential, so both mirror devices see the same VSD (finding F3)
   * - ``XPz_switch``
     - 4u/0.5u
     - 12u/0.5u
     - 10 mV at ss and 95 C
   * - ``XPcascode_limit``
     - 2u/1.5u
     - 2.5u/1.5u
     - balances the pull-up pair at ss and -40 C against the cascode at 95 C
   * - ``XNinput_cascode``
     - 4u/1u, gate on the cascode base
     - 16u/1u, gate on ``level``
     - the input NPN keeps two VBE less one VGS whatever the other nodes do (note "Input NPN
       near 1.7 V during the supply ramp")
   * - ``XNcascode_floor``
     - 1u/1.5u
     - 1u/2.5u
     - weaker, so the pull-up pair stays under 1.5 V when EN rises at fast_hot
   * - ``XNoff_cascode_collector``
     - 1u/0.5u
     - 3u/0.5u
     - empties the mirror input through the wider switch
   * - NMOS sink unit (``XNref``, ``XNbottom``, ``XNx``, ``XNz``, ``XNz_shift_sink``)
     - 8u/4u
     - 16u/8u
     - four times the area at the same W/L, for the spread of f0 (below)

The net ``z_cascode_gate`` is gone; the shift NPN's emitter is ``shift_foot``. The drawn core
follows (``layout/cccii.tcl``; note "Coupling into level, not its load, lagged the loop").

The spread of f0 at code 32
---------------------------

Before anything was enlarged, the spread was traced by device group: mismatch runs of ``cccii``
alone in its conveyor bench at tt over 40 seeds, and of the PTAT alone in bench ``references``,
each with the kit's mismatch left on in one group at a time, in a scratch folder (shares in % of
f0, which goes as the square root of I0):

.. list-table::
   :header-rows: 1

   * - Group
     - Share of f0 at code 32
   * - PTAT pair (8 against 96 emitters then, 1.49% of IDAC)
     - 0.75%
   * - PTAT PMOS mirror (0.58% of IDAC)
     - 0.29%
   * - RP (0.15% of IDAC)
     - 0.08%
   * - conveyor NMOS sinks at 8u/4u, then at 16u/8u
     - 0.75%, then 0.37%
   * - conveyor I0 mirror
     - 0.39%
   * - conveyor Z mirror
     - 0.22%
   * - the whole conveyor at 8u/4u sinks, then at 16u/8u
     - 0.87%, then 0.47 to 0.58%

The kit draws one area mismatch per npn13G2 instance with a sigma of 10% of its saturation current
(``qarea`` in its card), so the PTAT pair gives σ·sqrt(1/Ns + 1/Nl)/ln N of I0: 1.47% for the
specification's 1:8 pair of 12 and 96 emitters. It is the largest share left, and enlarging it is
what would lower the spread further. Two ways were run on the schematic and not landed:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - I0 mirror at 16u/8u units
     - X-port phase at 1.154 MHz -0.90 deg at ss and -40 C (cccii alone, schematic), against
       -0.17; -0.623 deg at slow_cold on a drawn core, against row x_port_phase's 0.4
   * - only ``XPi0_level`` at 16u/8u
     - f0_code32_spread 1.051% on the schematic (``trim --corner tt --samples 10 --schematic``),
       against 1.043% with the same draws
   * - PTAT pair of 24 and 192 emitters
     - PTAT loop margin 43.85 deg at tt against row loop_phase_margin's 50 (bench ``step``,
       schematic); at fast_hot Newton's method alone found no operating point for the loop
       probes in 107 s
   * - PTAT pair of 16 and 128 emitters (the PTAT's comments)
     - 49.7 deg at tt, 53.8 with 1.8 pF on the drive node; at fast_hot no operating point by
       Newton's method alone, and stepping did not end within 23 minutes

Rows moved
----------

Whole ``signoff run signoff/argon_tone.toml`` of this tree, extracted core, against the whole run
of the landing before (README of that landing):

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - This attempt
     - Before
   * - npn_vce_least (0.25 V)
     - 0.2914 V (fast_hot, 2.3 V, -40 C); 0.2929 V at slow_cold
     - 0.2153 V (slow_cold, 2.3 V, 95 C)
   * - npn_vce_least_mismatch_slow_cold (0.25 V, 8 samples)
     - 0.2775 to 0.3557 V (least in sample 8 at -40 C)
     - 0.207 to 0.215 V in the samples measured
   * - z_cascode_margin (0.1 V)
     - 0.540 V (slow_cold, 2.3 V, 95 C)
     - VSD 0.145 V against VDsat 0.177 V at slow_cold and -40 C (finding F3)
   * - z_mirror_vsd (0.30 V)
     - 0.3176 V (fast_hot, -40 C)
     - 0.3228 V
   * - npn_vce (1.5 V)
     - 1.4801 V (the pull-up cascode when VDDD returns at fast_hot)
     - 1.4476 V
   * - f0_drift at slow_cold, 2.3 / 2.5 / 2.7 V (3%)
     - 2.31 / 2.35 / 2.36%
     - 2.59 / 2.19 / 2.12%
   * - f0_drift_mismatch_slow_cold (3%, 8 samples)
     - 2.12 to 2.52% in all 8 samples, 95 C by tones
     - 2.36 to 2.81% in 4 samples; 4 without a figure
   * - f0_code32_spread (1.0%)
     - **1.049%**
     - 0.86%
   * - f0 at code 32, tt
     - 1.2290 MHz
     - 1.2218 MHz
   * - trim_span_up, trim_span_down (3%)
     - 3.98% (fast_hot, code 3), 4.54% (slow_cold, code 53)
     - 4.84%, 4.48%

The Z mirror's copy factor α (bench ``cccii``, schematic, at each corner's temperature) is 0.9943,
0.9935 and 0.9953 at tt, slow_cold and fast_hot, against 0.9978, 0.9939 and 0.9983 before: its
spread over the corners narrowed from 0.44% to 0.18%, and its mean fell by 0.2%. At slow_cold the
part no longer drifts more at 2.3 V than at 2.5 V: at 95 C, f0 moves by 0.32% from 2.3 to 2.5 V,
as it does at 27 C (0.36%). The drift at 2.5 and 2.7 V rose by 0.16 and 0.24 points; its cause was
not traced.

Outcome: landed. It meets npn_vce_least and the new rows, and every slow_cold sample has its
figures. Row f0_code32_spread stays open at 1.049%: the PTAT pair's share needs more emitters than
the PTAT loop's margin and its operating point at fast_hot allow as it is built.
