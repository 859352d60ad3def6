Pull-up pair saturated at ff and -40 C, its cascode at ss and 95 C
==================================================================

The pull-up cascode's base in ``cccii`` sat one PMOS VSG above X, from a 2u/1.5u follower. At
2.3 V the pull-up pair and the cascode share what the Z-mirror input leaves above X: 0.90 V at ff
and -40 C, but 0.46 V at ss and 95 C, where the mirror input takes 0.71 V. The pair's VCE is the
follower's VSG less the cascode's VBE, which rises from cold to hot and from ff to ss, while the room
shrinks. The trimmed part (bench ``headroom``, code 1 at fast_hot, code 55 at slow_cold, both at
2.3 V) gave the pair 0.152 V at ff and -40 C and the cascode 0.091 V at ss and 95 C.

A follower from X alone cannot serve both ends. On the schematic, at the same two points:

.. list-table::
   :header-rows: 1

   * - Follower from X
     - Pull-up pair, ff, -40 C (V)
     - Cascode, ss, 95 C (V)
   * - 8u/1u
     - 0.069
     - 0.226
   * - 2u/1.5u
     - 0.153
     - 0.082
   * - 1u/1.5u
     - 0.193
     - 0.038
   * - 1u/3u
     - 0.265
     - 0.018
   * - 0.5u/4u
     - 0.361
     - 0.012

Fix: a second follower, 2u/1.5u from the Z-mirror gate, shares the node and the I0/2, so the lower
of the two sets the base. Where the mirror input takes more room, the base goes down with it. The
follower from X is 1u/4u, for the pair's 0.25 V at ff and -40 C.

The weaker follower from X then let the enable floor lift the base while C2 charged: with the 2u/1u
floor the pull-up pair's peak VCE in bench ``vce`` rose to 1.530 V at fast_hot on the schematic. A
1u/3u floor brought it to 1.358 V, but left the base low when VDDD returned at slow_cold, and the
cascode reached 1.577 V on the extracted core. The floor is 1u/1.5u; on the extracted core the peak
is then 1.441 V at fast_hot (the pull-up pair) and 1.303 V at slow_cold (a ptat NPN).

.. list-table:: VCE of the trimmed part on the extracted core, bench ``headroom``
   :header-rows: 1

   * - Condition
     - Code
     - Pull-up pair (V)
     - Cascode (V)
   * - ff, -40 C, 2.3 V
     - 1
     - 0.261
     - 0.644
   * - ss, 95 C, 2.3 V
     - 55
     - 0.254
     - 0.213
   * - ss, -40 C, 2.3 V
     - 55
     - 0.221
     - 0.548
   * - ff, 95 C, 2.7 V
     - 1
     - 0.628
     - 0.478

At ss and -40 C the pair keeps 0.221 V, where the single follower left it 0.253 V (schematic). At ss
and 95 C the room of 0.467 V cannot give both NPNs 0.25 V; more of it needs a Z-mirror input that
takes less than 0.71 V there, while it keeps 0.30 V at ff and -40 C.

The follower from the mirror gate carries the mirror's signal into the cascode base, so the pull-up
collector is no longer held to X alone. On the schematic the X-port phase at 1.154 MHz rose from
-0.19 to +0.04 deg at tt, and f0 at code 32 from 1.2119 to 1.2147 MHz.
