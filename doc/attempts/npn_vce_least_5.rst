Least NPN VCE, attempt 5: the Z mirror at 11u/4u
=================================================

Attempt 4 met row npn_vce_least with the Z-mirror input and output at 5.5u/2u but took row
f0_code32_spread to 1.18%, and its record put that down to the Z mirror's current mismatch. This
attempt keeps the W/L of 5.5u/2u and quadruples the area: the input and output at 11u/4u, each
drawn as two units of 5.5u/4u. Everything else is as in attempt 4: the shift at 20u/0.5u, the
mirror switch at 12u/0.5u in four units, the follower from the mirror gate at 3u/1.5u and the
collector's power-down switch at 3u/0.5u. It was drawn in ``layout/cccii.tcl`` and run in a copy of
the tree; it was not landed.

``signoff run signoff/cccii.toml -j 2`` ended in SIGNOFF PASS: DRC, LVS, the planted layout fault
caught (its patch's context moved to the new sizes), conveyor_rx 1.028 to 1.049, x_port_phase
+0.086 to +0.238 deg, area 8791.6 um2 (85.73 x 102.28 um). The whole-circuit benches, extracted
core (``signoff sim signoff/argon_tone.toml``):

.. list-table::
   :header-rows: 1

   * - Row (limit), run
     - 11u/4u mirror
     - As landed (README)
   * - npn_vce_least (0.25 V), ``trim --corner slow_cold --samples 0``
     - 0.2656 V at 2.3 V, 0.2930 V at 2.5 V; at 2.7 V no operating point at 95 C
     - 0.2153 V at 2.3 V
   * - npn_vce (1.5 V), ``vce --corner fast_hot``
     - 1.4592 V
     - 1.4476 V
   * - z_mirror_vsd (0.30 V), ``trim --corner fast_hot --at vdd=2.7``
     - 0.3265 V
     - 0.3228 V
   * - f0_code32_spread (1.0%), ``trim --corner tt --samples 10``
     - **1.26%**
     - 0.86%
   * - f0 at code 32, tt
     - 1.249 MHz
     - 1.222 MHz
   * - trim_span_up (3%) and f0_trimmed (±2%) at fast_hot, 2.7 V
     - 3.05%, **-1.62%** (code 1)
     - 4.84%, -0.83% (code 3)

The least VCE is met where the part converged, and so are npn_vce and z_mirror_vsd. But the sigma of
f0 at code 32 over the ten tt samples grew to 1.26% of its mean, more than with the 5.5u/2u mirror,
so the mirror's area is not what spreads f0 in attempts 4 and 5; the devices that do were not
found. The extracted core has four units of the mirror switch where the landed one has one, which
changes the order of the devices and so the draws of every sample, and a sigma from ten samples is
uncertain by about a quarter of itself. The larger mirror also lags more: f0 at code 32 rose 2.2% at tt,
and at fast_hot the trim reaches code 1 and leaves f0 1.62% low at 2.7 V, with 3.05% of span left,
against 4.84% as landed. The span would have to be centred again.

Outcome: not landed. It trades row f0_code32_spread as attempt 4 did, and the trim's centring as
well. Finding what spreads f0 at code 32 in these two attempts, device group by device group, comes
before a sixth.
