Least NPN VCE, attempt 2: a resistor in the Z-mirror shift
==========================================================

The Z-mirror input's VSD is its VSG at 3 I0 less the shift's VSG at I0. The thresholds cancel, and
what is left grows with the input's overdrive, that is with I0 and with heat. I0 at the trimmed code
is 1.17 to 1.85 uA at fast_hot and 2.15 to 3.40 uA at slow_cold from -40 to 95 C, so the VSD grew
from 0.334 V at ff and -40 C to 0.720 V at ss and 95 C. A shift whose drop grows with I0 takes part
of that back. This attempt puts a 40 kOhm rppd (1u by 157u) in series with the shift diode, between
the mirror input and the diode's source. Its drop is I0 times an rppd, so it follows the PTAT law
and the trim code and, to first order, not the resistor corner: about 0.05 V at fast_hot and -40 C
and 0.14 V at slow_cold and 95 C. The diode is 8u/0.5u in its own well, so that the input keeps its
VSD at ff and -40 C. The cascode then has more room, and the follower from the mirror gate is 2u/3u
and the follower from X 1u/5u to share it; the mirror switch is 12u (10 mV at ss and 95 C, 40 mV at
4u).

Bench ``trim`` at 2.3 V, schematic (``signoff sim signoff/argon_tone.toml trim --corner C
--samples 0 --at vdd=2.3 --schematic``), before and with the resistor:

.. list-table::
   :header-rows: 1

   * - Condition
     - Z-mirror VSD before (V)
     - with the resistor (V)
     - Least VCE before (V)
     - with the resistor (V)
   * - slow_cold, -40 C
     - 0.4468
     - 0.3808
     - 0.2180
     - 0.2740
   * - slow_cold, 27 C
     - 0.5760
     - 0.4779
     - 0.2338
     - 0.3073
   * - slow_cold, 95 C
     - 0.7199
     - 0.5894
     - 0.2081
     - 0.2755
   * - fast_hot, -40 C
     - 0.3337
     - 0.3351
     - 0.2586
     - 0.2915
   * - fast_hot, 27 C
     - 0.4277
     - 0.4118
     - 0.3076
     - 0.3526
   * - fast_hot, 95 C
     - 0.5322
     - 0.4988
     - 0.3283
     - 0.3118

Both rows are met there, with 24 mV on the least VCE. The trimmed code at slow_cold moves from 55
to 54; f0 after the trim is -0.82% at slow_cold and +0.67% at fast_hot, and the drift 2.63% and
1.74% (2.71% and 1.63% before).

The resistor sits in the mirror's gate node and adds its 40 kOhm to the shift's 1/gm, which is near
17 kOhm in weak inversion at 2 uA. Bench ``cccii`` on the schematic at tt, slow_cold and fast_hot:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - With the resistor
   * - conveyor_rx
     - 1.041, 1.031, 1.051
     - 1.045, 1.036, 1.053
   * - X-port phase at 1.154 MHz (deg)
     - +0.042, +0.108, -0.070
     - +0.010, +0.014, -0.073
   * - Z over X, phase at 1.154 MHz (deg)
     - -1.51, -1.40, -1.71
     - -2.61, -2.40, -2.94
   * - Z overshoot on a 1 mV step at X (%)
     - 1.6, 1.7, 1.6
     - 2.9, 4.7, 2.6

The resistor carries the shift's I0 and adds no current; bench ``idle`` was not run with it.

Outcome: the resistor meets both rows on the schematic, with the same margin as attempt 1 (least
VCE 0.2740 against 0.2748 V at slow_cold, 2.3 V) and 6 mV more VSD at fast_hot and -40 C, but
it adds about 1 degree of lag to the current
transfer, nearly triples the Z mirror's step overshoot at slow_cold, and adds a 157 um resistor to
the drawn core. Its 12u mirror switch with the 1u collector switch is the combination that took the
cascode to 1.74 V in bench ``vce`` in attempt 1; this attempt was not run in bench ``vce``. Attempt
1 reaches the two rows with sizes alone.
