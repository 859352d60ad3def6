Least NPN VCE, attempt 4: the Z-mirror sizes drawn and run whole
================================================================

This attempt builds the sizes of attempt 1 with the Z-mirror input and output at 5.5u/2u, between
the first cut's 5u/2u and the 6u/2u that took row npn_vce past 1.5 V, and with the shift at
20u/0.5u, the mirror switch at 12u/0.5u (four units of 3u), the follower from the mirror gate at
3u/1.5u and the collector's power-down switch at 3u/0.5u. It was drawn in ``layout/cccii.tcl``,
passed ``signoff run signoff/cccii.toml -j 1`` (SIGNOFF PASS: DRC, LVS with 46 devices, the planted
layout fault caught, conveyor_rx 1.029 to 1.050, x_port_phase +0.067 to +0.212 deg) and was run
whole. It was not landed.

Bench ``vce`` at fast_hot and bench ``trim`` at slow_cold and 2.3 V on the schematic (``signoff sim
signoff/argon_tone.toml vce --corner fast_hot --samples 0 --schematic`` and ``trim --corner
slow_cold --samples 0 --at vdd=2.3 --schematic``):

.. list-table::
   :header-rows: 1

   * - Mirror input and output
     - Least VCE, slow_cold, 2.3 V (V)
     - npn_vce, fast_hot (V)
   * - 5u/2u
     - 0.2597
     - 1.4781
   * - 5.5u/2u
     - 0.2697
     - 1.4868
   * - 6u/2u, shift 20u/0.45u
     - 0.2748
     - 1.5024

Two ways to keep 6u/2u were run on the schematic and dropped. A narrower input-collector cascode
(``XNinput_cascode`` 2u/1u and 1u/1u) raised the input NPN's peak during the supply ramp to 1.5159
and 1.5248 V. A follower from Y in place of the one from X holds the cascode base down while X rises
ahead of VREF during the ramp, and the largest VCE of that event fell to 1.315 V, but the enable
rise and VDDD's return then gave 1.509 and 1.510 V.

The whole ``signoff run signoff/argon_tone.toml`` of the tree with the 5.5u/2u mirror, extracted
core, was stopped in its faults stage after the spec check, which passed 41 of 46 items in 3872 s.
It had two more project rows: the least VCE with 8 mismatch samples at slow_cold and npn_vce with 8
at fast_hot. Its figures:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - With the 5.5u/2u mirror
     - As landed (README)
   * - npn_vce_least (0.25 V), least of every corner and supply
     - 0.271 V (slow_cold, 2.3 V, -40 C)
     - 0.215 V (slow_cold, 2.3 V, 95 C)
   * - npn_vce_least with mismatch, slow_cold, samples 5 to 8
     - 0.260 to 0.282 V
     - not run
   * - npn_vce (1.5 V), nominal; with 8 samples at fast_hot
     - 1.447 V; 1.453 V
     - 1.448 V
   * - z_mirror_vsd (0.30 V)
     - 0.318 V (fast_hot, -40 C)
     - 0.323 V
   * - f0_drift (3%)
     - 1.56 to 2.27%
     - 1.49 to 2.59%
   * - f0_trimmed (±2%)
     - -0.64 to +0.39%
     - -0.83 to +0.32%
   * - f0_code32_spread (1.0%), 10 samples at tt
     - **1.18%**
     - 0.86%

Row npn_vce_least is met at every corner and supply and row npn_vce at every corner, and the least
VCE keeps 9.8 mV or more over the mismatch samples that ran. But the sigma of f0 at code 32 over the
tt samples grew from 0.86 to 1.18% of its mean, against row f0_code32_spread's 1.0%, with the same
seeds. The wide mirror devices run at a lower overdrive, so the same threshold mismatch gives more
current mismatch in the Z mirror, whose ratio sets alpha and so f0; this was inferred from the
device sizes and not traced by device group. Longer mirror devices at the same W/L would cut it and
add lag in the Z mirror.

At slow_cold and 95 C the nominal part at 2.7 V and mismatch samples 1 to 4 found no operating point
with the landed order of attempts and abstol 1e-10 tried second (the note "No operating point of the
trimmed part at ss and 95 C"). With reltol 2e-3 tried last as well, the nominal part at 2.7 V
converged in that attempt, samples 5 to 8 measured, and samples 1 to 4 ran past the 30 minutes that
signoff gives a bench command; the spec check took 3872 s, with other simulations running beside
it, against 2662 s in CI on the landed tree.

Outcome: not landed, since it trades row npn_vce_least for row f0_code32_spread and lengthens the
run. The device list above and the layout's table of sizes are all it changes.
