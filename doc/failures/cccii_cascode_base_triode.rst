Cascode-base source in triode at slow_cold
==========================================

The base of the pull-up cascode in ``cccii`` is one PMOS VSG above X, fed by a copy of I0. At
slow_cold (-40 C, 2.3 V, code 61) that VSG left the source device only 88 mV and it gave 1.28 uA
of the intended 2.18 uA. The cascode base then followed VDD, so the pull-up pair's headroom
followed VDD one for one and the enable floor was off.

Fix: the follower is wider and shorter (2u/1.5u) with its body on VDD, so its VSG is smaller,
and the source runs at I0/2 from a long 4u/4u copy, which also saves supply current.

The follower from X was later made 1u/4u, with a second 2u/1.5u follower from the Z-mirror gate
sharing the same I0/2 (note "Pull-up pair saturated at ff and -40 C, its cascode at ss and 95 C").
The source then keeps at least 0.196 V at ff and ss, -40 and 95 C, 2.3 V (bench ``headroom``,
extracted core).
