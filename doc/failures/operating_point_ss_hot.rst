No operating point of the trimmed part at ss and 95 C
=====================================================

In the whole run that ``.ci/run`` made from a clean clone of commit 7ffdde5, the trimmed part at
slow_cold and 2.7 V, and mismatch samples 1, 3 and 7 of eight at slow_cold and 2.3 V, found no
operating point at 95 C (bench ``trim``). Each failed every attempt: Newton's method alone and then
gmin and source stepping, with KLU and with the default solver, from every nodeset selection of the
27 C state, and again from a power-up at 95 C whose transient had settled. Other runs there needed
six to eight attempts before one converged. These failing attempts took 10 400 of the 19 200 s that
the spec runs of that CI run took together.

Cause
-----

The kit's npn13G2 card has no dependable Newton iteration in ngspice 45 above about 92 C at
hbt_wcs, the HBT corner of slow_cold. The smallest case is a two-transistor mirror fed 1 uA, with
Newton's method alone (``gminsteps=0 srcsteps=0``):

============================  ==================================================
Case                          Result
============================  ==================================================
hbt_wcs, 27 to 91 C           converges from a base nodeset of 0.7 V
hbt_wcs, 92 to 125 C          fails from 0.7 V, and from 0.58 V at 95 C, where the
                              solution is 0.5768 V; converges from 0.5768 V
hbt_typ, 95 to 102 C          converges; fails from 104 C
hbt_wcs, 95 C, ``gamm = 0``   converges
hbt_wcs, 95 C, ``eaic = 0``   converges
hbt_wcs, 95 C, ``rci = 0``    converges
============================  ==================================================

So the card's quasi-saturation terms, whose ``gamm`` rises with temperature through the activation
energy, leave Newton's method a basin of a few millivolts. A nodeset reaches the nets but not the
HBTs' internal nodes, so a settled power-up state does not help either. In the whole part at
slow_cold, 2.7 V and 95 C, gmin stepping with the sparse solver converges at a reltol of 2e-4 or
more, but not at the configuration's 1e-4, and not with KLU.

Each of these cases was run in a scratch folder with ngspice directly, outside the benches.

Fix
---

The card cannot be changed, and no bench setting found here converges every case. Every bench that
starts its operating point from a power-up state (``spice.run_from_state``) now tries Newton's
method alone from every net at the configuration's reltol of 1e-4, and then gmin and source stepping
from the analog nets with the sparse solver at ngspice's default reltol of 1e-3, from the analog
nets with KLU at 1e-4, and from every net at 1e-3. In a trim run at slow_cold with the stepping at
1e-3 from every net first and from the analog nets second (``signoff sim signoff/argon_tone.toml
trim --corner slow_cold --samples 8``), the eleven trimmed parts (the nominal one at 2.3, 2.5 and
2.7 V and eight mismatch samples at 2.3 V) found their operating point at 95 C from the every-net
stepping in two, from the analog-net stepping in four, and not at all in five: samples 1, 2, 4 and
7, and the nominal part at 2.5 V. In the whole run of 7ffdde5, KLU stepping at 1e-4 from the analog
nets had converged three parts, among them the nominal one at 2.5 V. Hence the order above. In the
whole run of this landing, with that order, the analog-net stepping at 1e-3 converged the nominal
part at 2.3 and 2.7 V and samples 5, 6 and 8 at 95 C, the KLU stepping the nominal part at 2.5 V,
and the every-net stepping sample 3; mismatch samples 1, 2, 4 and 7 at slow_cold failed every
attempt, and took 17 to 23 minutes each. At slow_cold, 2.7 V and 85 C, where both reltols converge,
f0 (1.13223 MHz) and gain (0.709122) of the trimmed part are the same to six digits; at 95 C the
reltols 2e-4, 5e-4 and 1e-3 give the same six digits (1.12848 MHz, 0.708077). The bench prints which
attempt gave the operating point whenever the first did not.

A failed attempt used to end in ngspice's transient op, which the benches refuse and which took up
to five minutes. Each attempt now gives that transient 2 ns (``optran``). A failed stepping attempt
still takes up to 400 s.

For mismatch sample 1 at slow_cold and 2.3 V, the DC solution at 95 C was reached by a ``.dc`` sweep
of the temperature from 27 C (36 s), and every attempt from that exact solution failed as well:
Newton's method, gmin stepping at a reltol of 1e-3 with 100 steps, and source stepping with 100
steps; so did stepping from no nodesets, and from nodesets on every net but the PTAT's, on the PTAT
alone, or on every net but the core's. The rows that such a sample measures stay unmeasured there.

What was tried before the cause was found, each in a copy of the tree: the PTAT pair back at 4
against 32 emitters, the single follower at the pull-up cascode's base, and a .dc sweep of the
temperature from 27 to 95 C followed by Newton's method at 95 C. None helped, since none touched the
card's behaviour above 92 C.
