Design review
=============

The plan was reviewed before any circuit was drawn, and again by a second reading of the plan and
the specification. Each finding below names its failing case, how bad it was, what was changed and
which run now covers it. Rows named here are rows of ``signoff/argon_tone.toml`` or of the locked
limits it includes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At fast_hot a PMOS mirror node puts the 8x PTAT NPN's collector near 2.1 V over an emitter
       at 68 mV, so VCE is about 2.0 V against 1.5 V.
     - high
     - Both PTAT collectors sit under sg13_hv NMOS cascodes whose gate is one VGS above a VBE,
       so each collector stays near one VBE (``ptat``).
     - row npn_vce (bench ``vce``) at every corner
   * - R2
     - A VREF that follows VBE falls to about 0.85 V at fast_hot and the pull-up NPN on a Z-mirror
       input sees up to 1.6 V.
     - high
     - VREF is a flat VBE plus PTAT reference with a feedback follower (``vref``), and the pull-up
       pair's collector sits under an npn13G2 cascode whose base follows X (``cccii``).
     - rows npn_vce and vref_level (bench ``references``), and the headroom record
   * - R3
     - A buffer source copied from the PTAT falls 29% at slow_cold, the follower starves and its
       pole drops to about 6 MHz, moving f0 by -4 to -6% at -40 C.
     - high
     - The buffer is biased from VREF over rppd, not from the PTAT (``buffer``).
     - rows buffer_pole, buffer_gain and buffer_current (bench ``buffer``), f0_drift and trim_high
   * - R4
     - A negative-TC term in I0 doubles the -170 ppm/K drift of f0.
     - medium
     - No such term is used. I0 is VT ln8 over rppd alone, and the stretch drift row stays open.
     - rows f0_drift and f0_drift_stretch (bench ``trim``)
   * - R5
     - With VDDD at 0 both polarities from ``ctrl`` are low, so a latch keeps its last state and the
       IP can stay on, or come up on, without VDDD.
     - medium
     - ``vddd_ok`` forces every level shifter's output low while VDDD is below about 0.8 V.
     - row i0_vddd_off (bench ``startup``) and the VDDD events of bench ``vce``

Second review
-------------

A second reading of the plan found three more cases. Each was checked against the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At fast_hot EN rises with C2 and X at 0 V. A cascode base taken from VREF or VDD arrives
       before C2 charges and puts about 2.1 V across the X-port NPN.
     - high
     - The base of the pull-up pair's cascode is one PMOS VSG above X, from a PMOS follower whose
       gate is X, and an NMOS on ENH gives it a floor while X is still low.
     - rows npn_vce_enable_rise and npn_vce (bench ``vce``, EN rising and VDDD returning)
   * - 2
     - With EN low the Z-mirror input floats towards VDD through off PMOS devices while the cascode
       base is pulled to 0 V, so the NPN cascode sees up to 2.7 V.
     - high
     - A series sg13_hv PMOS switch sits between the Z-mirror input and the NPN cascode; in
       power-down it opens and an NMOS pulls the cascode's collector to VSS.
     - rows npn_vce_power_down and npn_vce (bench ``vce``, EN low and EN falling)
   * - 3
     - The PMOS mirror that hands out the I0 copies sat in ``dac``, so the mirror that sets Rx
       would never be drawn or extracted with the core.
     - medium
     - The I0 mirror is part of ``cccii``. The ``dac`` sinks one I0 from the conveyor's IIN
       input, and the block table states that interface.
     - block interface; the drawn core holds the mirror (``signoff/cccii.toml``, and every row of
       ``signoff/argon_tone.toml`` on the extracted core)

Review of the first landing
---------------------------

The landed circuit was read block by block and simulated at its worst cases. Each finding was
repaired in this issue; the figures of the fixes come from the runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At fast_hot and -40 C the Z-mirror input kept 0.124 V across it, one NPN VBE under its
       gate; the Z copy rose to 1.100 times its input and f0 fell 2.69% from its 27 C value.
     - high
     - The level shift is a wide PMOS diode in its own well, so the input keeps the difference of
       two overdrives (``cccii``); at 16u it keeps 0.316 V at fast_hot and -40 C on the extracted
       core (0.334 V on the schematic), where 8u kept 0.299 V.
     - row z_mirror_vsd (bench ``trim``, -40, 27 and 95 C at every corner and supply), f0_drift
   * - L2
     - At slow_cold the part trimmed to code 61 and, with mismatch, ran out of codes; one of 8
       samples ended 3.44% low.
     - high
     - 30 DAC reference units centre the span, and the PTAT pair is 4 against 32 unit emitters,
       which halves the sigma of I0 (``dac``, ``ptat``).
     - rows f0_trimmed_mismatch_slow_cold and f0_trimmed_mismatch_fast_hot (8 samples each)
   * - L3
     - The cascode-base source of the pull-up cascode had 88 mV across it at slow_cold and gave
       1.28 of 2.18 uA.
     - medium
     - A wider, shorter follower with its body on VDD, and a source of I0/2 (``cccii``).
     - rows npn_vce, npn_vce_enable_rise, gain_f0
   * - L4
     - At slow_cold and 2.5 V the trimmed part had no operating point from its power-up state.
     - medium
     - The power-up transients use a charge tolerance of 0.1 fC, which the small nets need at the
       enable edges, and a power-up that still stops is run again with a 20 us VDD ramp. Operating
       points start from a state with the deck's own code on every net, by Newton's method alone
       and then with stepping, with KLU and the default solver (``argontone.spice``).
     - rows f0_trimmed, f0_drift and gain_f0 at slow_cold and 2.5 V
   * - L5
     - The whole run took 33 minutes of spec checks before the core was extracted; the start-up
       bench alone took 18.9 minutes at tt with a 5 ns step limit.
     - medium
     - The start-up transients step at up to 100 ns with a charge tolerance of 0.1 fC in place
       of ``trtol=1``; the trim and sweep benches power up once and move that state to each code;
       the vce events run in two transients; the step bench runs each loop at its own speed.
     - the time of the whole run, in the README's Results
   * - L6
     - THD at f0 is 4.2 to 4.9% against the stretch 1%; it is the class-A X port's exponential law.
     - stretch
     - None in this issue: the analysis "Distortion at f0" is the first recorded attempt.
     - row thd (stretch), open in ``signoff/pending``
   * - L7
     - The step bench read 0% overshoot with a 5 ns step limit, below the speed of the fast loops.
     - medium
     - Each loop's gain by Tian's probe, a step at 1/50 of its crossover period, 1 pF on the PTAT
       drive node and 10 fF of feedforward in the VREF follower (``ptat``, ``vref``); vref_impedance
       is then 108.8 Ohm at slow_cold and open in ``signoff/pending``.
     - rows loop_phase_margin and stability (bench ``step``)

Review of the drawn core
------------------------

The landing with every row on the extracted core was read as built and run at its worst cases,
with mismatch samples where stated. The figures of the fixes come from the runs named in the
README and in the notes under ``doc/failures``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Drift with mismatch was never run at slow_cold, where the nominal part drifts 2.31%; two
       samples there gave 2.21 and 2.68%, and the drift spread with the trimmed code.
     - high
     - Every mismatch sample of bench ``trim`` runs -40, 27 and 95 C. The spread's cause is the
       MOS mirrors' ratio errors, which change with temperature; the PTAT mirror units are 4u/8u
       (the ratio's sigma over temperature 0.28% to 0.14% in the PTAT alone) and the pair 8 to 96
       emitters. The coefficient of I0 was worked through and not built (record "f0 drift,
       attempt 1").
     - rows f0_drift_mismatch_slow_cold and f0_drift_mismatch_fast_hot (8 samples each; at
       slow_cold every sample is measured at 95 C, by tones where Newton's method fails, finding
       F1), f0_drift_mismatch, f0_drift_stretch (stretch, open)
   * - E2
     - fast_hot trimmed to codes 0 to 4 and a part misses +2% once f0 at code 32 is 4.0% above
       nominal, while mismatch spread f0 at code 32 with a sigma near 2.0%.
     - high
     - The reroute of E3 takes out the wiring's +3.0%, which centres the span on the corners:
       fast_hot trims to code 3 with 4.84% left above, slow_cold to code 54 with 4.48% left
       below. The spread of f0 at code 32 was traced by device group (HBTs, the PTAT's, DAC's and
       conveyor's MOS devices); the PTAT pair and mirror were enlarged, and the sigma over the tt
       samples is 0.86%. The conveyor's NMOS sinks and I0 mirror, the largest share left, are not
       enlarged.
     - rows trim_span_up and trim_span_down at every corner, f0_code32_spread (10 samples at tt),
       f0_trimmed_mismatch_slow_cold and f0_trimmed_mismatch_fast_hot
   * - E3
     - ``level``, ``z_cascode_gate``, ``bottom`` and ``mirror_gate`` ran through the east trunks
       with 70 to 108 fF each, and the extracted core's f0 at code 32 was 3.0% above the
       schematic's.
     - medium
     - Inner nets join their tracks on local Metal4 risers, the switches sit beside the devices
       they park, and the channel orders give ``level`` neighbours that do not lag it; the core's
       wiring is 486 fF in all and f0 at code 32 is 0.24% above the schematic's at tt.
     - row x_port_phase of ``signoff/cccii.toml`` (the X-port phase at 1.154 MHz on the extracted
       core), the README's comparison of the two cores
   * - E4
     - At ff, -40 C and 2.3 V the pull-up pair kept 0.152 V with its base-collector junction
       forward-biased by 0.602 V.
     - medium
     - The cascode's base is the lower of a follower from X (1u/4u) and one from the Z-mirror
       gate (2u/1.5u). The pair keeps 0.261 V there, and the cascode 0.213 V at ss, 95 C and
       2.3 V, where the Z-mirror input leaves 0.467 V for both. Five recorded attempts ("Least NPN
       VCE, attempt 1" to "attempt 5"): the Z-mirror sizes reach 0.275 V on the schematic but take
       row npn_vce 2.4 mV over its limit at fast_hot; drawn with a 5.5u/2u mirror they meet both
       rows on the extracted core but take f0_code32_spread to 1.18%, and with an 11u/4u mirror to
       1.26%, and are not landed.
     - row npn_vce_least (the least VCE of the loop and cascode NPNs of the trimmed part at -40,
       27 and 95 C, every corner and supply; met since finding F2), npn_vce_enable_rise
   * - E5
     - The NMOS sinks were called a 3 x 3 common-centroid array, but ``Nz`` sat a third of a
       pitch off centre.
     - low
     - 18 half units in three rows, point-symmetric; the layout script stops if any sink's
       centroid lies more than 10 nm off the array's centre.
     - ``make layout``, LVS of ``signoff/cccii.toml``

Review of the complete circuit
------------------------------

The landing with the model, the control logic through OpenROAD and the datasheet was read as
built. Its findings, and what the landing after it changed:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Samples 1, 2, 4 and 7 of 8 at slow_cold and 2.3 V found no operating point at 95 C, so half
       of the drift with mismatch there was unmeasured; the nominal part drifted 2.59% at 2.3 V
       against 2.19% at 2.5 V.
     - high
     - The headroom of F2. Where Newton's method still finds no operating point at 95 C (the
       nominal part at slow_cold and all eight samples there, on the extracted core), bench ``trim``
       takes the part to 95 C by a ``.dc`` sweep of the temperature and measures it by seven small
       tones on a transient held at that state and a bandpass fitted to them, within 0.001% of the
       ``.ac`` where both run (note "No operating point of
       the trimmed part at ss and 95 C"). The nominal drift at slow_cold is 2.31, 2.35 and 2.36%
       at 2.3, 2.5 and 2.7 V.
     - rows f0_drift_mismatch_slow_cold and f0_trimmed_mismatch_slow_cold, every sample measured
   * - F2
     - The least NPN VCE was 0.215 V at slow_cold, 2.3 V and 95 C, and 0.207 V with mismatch.
     - high
     - The Z mirror's room: its input and output at 6.5u/2u, the shift at 12u/0.4u, the
       cascode-limit follower at 2.5u/1.5u; the NMOS sinks at 16u/8u units for the spread of f0,
       the input collector's cascode gate on ``level`` (record "Least NPN VCE, attempt 6").
       0.291 V nominal, 0.278 V with mismatch at slow_cold. f0_code32_spread is 1.049%
       against 1.0% and stays open: the PTAT pair's share needs more emitters than its loop allows.
     - rows npn_vce_least and npn_vce_least_mismatch_slow_cold; f0_code32_spread (open)
   * - F3
     - The Z-mirror output cascode was in triode at slow_cold (VSD 0.145 V against VDsat 0.177
       V), its gate one VBE below the mirror gate.
     - medium
     - The cascode, 36u/0.4u, has its gate on the mirror gate at the shift's current density, so
       its source sits at the mirror input's potential and the two mirror devices see the same VSD.
       Its margin is 0.540 V or more; α is 0.9935 to 0.9953 over the corners, against 0.9939 to
       0.9983 before.
     - row z_cascode_margin (VSD less VDsat at -40, 27 and 95 C, every corner and supply)
   * - F4
     - The PTAT pair was 1:12, and the planted fault ``ptat_pair_ratio`` called the specified 1:8 a
       slip.
     - medium
     - A 1:8 pair of 12 and 96 emitters with RP at 104.5 um; its emitter term is 0.147 against
       0.148. The planted fault is RP left at the 1:12 pair's length (``ptat_resistor_length``).
       16 and 128 emitters would give 0.128 but left the loop 49.7 degrees of margin at tt and no
       operating point by Newton's method at fast_hot.
     - row vref_level catches the fault; loop_phase_margin, startup
   * - F5
     - The invariant "Rx equals R1 at code 32, I0 about 2.0 uA" was given up and not listed.
     - medium
     - Listed in ``signoff/pending`` under its own key with the analysis; the datasheet says the
       same.
     - ``signoff/pending``, key ``invariant_rx_equals_r1``
   * - F6
     - VDDD ramping with VDD leaves I0 outside 1% 20 us after VDD reaches 2.3 V at ss, -40 C; no
       document set the order.
     - medium
     - Documents: VDDD must be up before VDD ramps.
     - row startup, VDDD up first
