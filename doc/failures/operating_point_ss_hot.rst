No operating point of the trimmed part at ss and 95 C
=====================================================

In the whole run that ``.ci/run`` made from a clean clone of commit 7ffdde5, the trimmed part at
slow_cold and 2.7 V, and mismatch samples 1, 3 and 7 of eight at slow_cold and 2.3 V, found no
operating point at 95 C (bench ``trim``). Each failed every attempt: Newton's method alone and then
gmin and source stepping, with KLU and with the default solver, from every nodeset selection of the
27 C state, and again from a power-up at 95 C whose transient had settled. ngspice's last message
names the transient op it falls back to, with a timestep too small in one of the PTAT's small-side
NPNs. Other runs there needed six to eight attempts before one converged. The last landing measured
slow_cold at 2.7 V, and ran its mismatch samples away from tt at 27 C alone.

What was tried, each in a copy of the tree:

- The PTAT pair back at 4 against 32 emitters: slow_cold at 2.7 V failed at 95 C the same way, so
  the 104 emitters of the 1:12 pair are not the cause alone.
- The single follower at the pull-up cascode's base in place of the two followers: at slow_cold and
  2.3 V, on the schematic, as many attempts failed and the drift was the same (2.707% against
  2.711%).
- A .dc sweep of the temperature from 27 to 95 C from the 27 C state, then Newton's method at 95 C
  from its last point: that still failed, since the nodesets reach the nets but not the devices'
  internal nodes, and ngspice refuses nodesets on those.

Cause: not found. The rows that these runs measure stand in ``signoff/pending`` as unmeasured.
