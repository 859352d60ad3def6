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
whole run of 7b92271, with that order, the analog-net stepping at 1e-3 converged the nominal
part at 2.3 and 2.7 V and samples 5, 6 and 8 at 95 C, the KLU stepping the nominal part at 2.5 V,
and the every-net stepping sample 3; mismatch samples 1, 2, 4 and 7 at slow_cold failed every
attempt, and took 17 to 23 minutes each. At slow_cold, 2.7 V and 85 C, where both reltols converge,
f0 (1.13223 MHz) and gain (0.709122) of the trimmed part are the same to six digits; at 95 C the
reltols 2e-4, 5e-4 and 1e-3 give the same six digits (1.12848 MHz, 0.708077). The bench prints which
attempt gave the operating point whenever the first did not.

A failed attempt used to end in ngspice's transient op, which the benches refuse and which took up
to five minutes. Each attempt now gives that transient 2 ns (``optran``). A failed stepping attempt
at slow_cold took 80 to 535 s in a whole run of d679796, and 30 to 201 s in the whole run of this
landing, where each attempt solves the operating point once (below).

For mismatch sample 1 at slow_cold and 2.3 V, the DC solution at 95 C was reached by a ``.dc`` sweep
of the temperature from 27 C (36 s), and every attempt from that exact solution failed as well:
Newton's method, gmin stepping at a reltol of 1e-3 with 100 steps, and source stepping with 100
steps; so did stepping from no nodesets, and from nodesets on every net but the PTAT's, on the PTAT
alone, or on every net but the core's. The rows that such a sample measures stay unmeasured there.

The same was run again on the core as landed, in a scratch folder: for sample 1 at slow_cold and
2.3 V, a ``.dc`` sweep of the temperature from 27 to 95 C in 1 C steps, by Newton's method alone
with KLU, converged at every step in 15 s. From that solution, with nodesets on all 4402 of its
nodes, the devices' internal nodes among them, Newton's method at 95 C failed with KLU and with the
sparse solver, and ngspice's transient op from it (100 ns and 2 us) stopped with a timestep too
small. The sweep's continuation reaches the point, but the ``.ac`` solves its operating point anew.

Each attempt used to solve the operating point twice: its deck ran an ``op`` of its own, to print
the VSD and VCE, and the ``.ac`` then solved it again. On the deck of mismatch sample 5 at
slow_cold, 2.3 V and 95 C, timed in a scratch folder, each solve took about 47 s: Newton's method
4 s, dynamic gmin stepping 8 s until it failed, and the true gmin stepping that follows it 35 s. The
trim bench's decks now set ngspice's ``keepopinfo``, which keeps the ``.ac``'s operating point as a
plot, and read the VSD and VCE there. On that deck the VSD, the VCE and the response came out the
same to every digit printed, in one solve (48 s against 95 s), and every attempt, failed or not,
takes half the time it took. In the whole run of this landing, with the rows of those samples
listed first among the project's rows so that they start sooner, samples 1, 2, 4 and 7 at slow_cold
failed every attempt again, in about 8 minutes each against 17 to 23, and the other figures came
out as before; the spec check took 1348 s, against 2669 s in a whole run of d679796 on this machine
with other simulations beside it.

With the Z-mirror sizes of the record "Least NPN VCE, attempt 4" the basins moved. In a trim run at
slow_cold of that core with the order above and abstol 1e-10 (below) tried second (``signoff sim
signoff/argon_tone.toml trim --corner slow_cold --samples 8``), the nominal part at 2.7 V and
mismatch samples 1 to 4 failed every attempt at 95 C.

Each of the following was then run on the decks of those failures and of the same failures with a
5u/2u mirror in place of 5.5u/2u, with ngspice in a scratch folder (parts named as in the trim run;
runs stopped unfinished are left out):

.. list-table::
   :header-rows: 1

   * - Setting (sparse solver, gmin and source stepping)
     - Converged
     - Failed
   * - Newton's current test (abstol) at 1e-10 A
     - nominal part at 2.7 V (5u)
     - samples 2 and 7 (5u)
   * - junction gmin 1e-10 S
     - sample 1 (5u)
     - sample 2 and the nominal part at 2.7 V (5u); the nominal part at 2.7 V (5.5u), also with KLU
       and with reltol 1e-3
   * - junction gmin 1e-11 S, with KLU and without
     - none
     - samples 1 and 2 and the nominal part at 2.7 V (5u); the nominal part at 2.7 V (5.5u)
   * - junction gmin 1e-9 S; rshunt 1e12 Ohm
     - none
     - sample 1 (5u)
   * - reltol 2e-3
     - the nominal part at 2.7 V (5.5u)
     - samples 1, 2 and 4 (5.5u)
   * - reltol 5e-3
     - none
     - samples 1, 2 and 3 (5.5u)

On the nominal part at 2.3 V and 95 C (5u), gmin 1e-10 S moves f0 by +0.025% and is not used, while
abstol 1e-10 and reltol 2e-3 and 5e-3 give the f0, gain, VSD and VCE of reltol 1e-3 to seven digits
(1.125486 MHz, 0.7032373). With both in the order, abstol 1e-10 from every net second and reltol
2e-3 from every net last, the whole run of that core converged its nominal parts and samples 5 to 8,
while samples 1 to 4 ran past signoff's 30 minutes for a bench command. The landed benches keep the
order above, since the landed core converges its nominal parts with it and two more failing
attempts would lengthen the run.

Two ways round the operating point were dropped. ngspice's transient op given 30 us with a 5 us ramp
(``optran 1 0 0 10n 30u 5u``), run on sample 1 (5u), ended in a state where the part had not started
(gain 2e-5), since it ramps every source together. A transient that measures the response with
small tones after the power-up would avoid the operating point, but the band's Q is 0.45, so |H|
falls by only 4e-5 at 1% from f0, and locating the peak to 0.1% needs the response to about 1e-6.
It was run once, in a scratch folder, on sample 1 at slow_cold and 27 C, where the .ac converges:
nine tones of 0.5 mV from 0.65 to 1.85 MHz, from 25 us after a power-up, read over 30 to 50 us by
a fit that took out the output's drift. |H| came out 0.16 to 0.73% above the .ac's, the error
falling with frequency, which by its slope would move the peak by about 0.6%: the output was still
settling by 0.2 mV there. A 5 ns step limit moved the phases by 0.01 to 0.04 deg against 2 ns, and
the runs took 5 and 7 minutes. The method was dropped then, and taken up again below.

What was tried before the cause was found, each in a copy of the tree: the PTAT pair back at 4
against 32 emitters, the single follower at the pull-up cascode's base, and a .dc sweep of the
temperature from 27 to 95 C followed by Newton's method at 95 C. None helped, since none touched the
card's behaviour above 92 C.

Tones from the power-up state
-----------------------------

With the headroom of the conveyor restored (record "Least NPN VCE, attempt 6") and the PTAT pair at
1:8, a trim run at slow_cold on the schematic (``signoff sim signoff/argon_tone.toml trim --corner
slow_cold --schematic --samples 8``) still found no operating point at 95 C for mismatch samples 2, 3
and 8 and for the nominal part at 2.7 V, after every attempt above. Three more ways were run on
the decks of sample 2, with ngspice in a scratch folder:

.. list-table::
   :header-rows: 1

   * - Way
     - Result
   * - ngspice's transient op for 30 us with a 5 us ramp of every source, from 0 V
     - NaN on every node, also on the nominal part at 2.3 V, whose ``.ac`` converges
   * - a transient with ``uic`` from the power-up state's nets
     - timestep too small at once, in a small-side PTAT NPN: the devices' inner nodes start at 0 V
   * - a transient with that state as ``.ic`` and no ``uic``
     - its operating point, with every net held, converges in seconds, and the transient runs

So the trim bench now measures such a part without an operating point of its own. At 95 C, where
Newton's method fails from the 27 C state, the part is taken to 95 C by a ``.dc`` sweep of the
temperature (about 25 s; a power-up at 95 C takes about 90). That state is held by ``.ic`` while the
transient's operating point solves the devices' inner nodes; the holds are then released, seven
tones of 1 mV at 0.85 to 1.15 times 1.154 MHz (harmonics 17 to 23 of a twentieth of it, with
Schroeder's phases) ride on the input for 8 us, and the output is read over one period of the base,
17.3 us, in steps of a 4000th of it. A second-order bandpass behind one pole is fitted to the seven
complex responses, and f0 and the gain are read from the fitted response as from an ``.ac`` sweep
(``measure.bandpass_from_tones``). Where the sweep fails, or at another temperature where a power-up's
operating point fails, the same runs from the power-up state. The phases are what make this work
where the earlier try failed: the magnitude alone changes by 1% over the seven tones, while the phase
turns by 17 degrees.

Checks, each in a scratch folder:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - the fit on the ``.ac`` sweeps of four parts at slow_cold (nominal at 2.3 V, samples 1, 5, 7),
       read at the seven tones
     - f0 +0.021 to +0.028% from the sweep's peak at 95 C, +0.007 to +0.011% at 27 C, -0.004 to
       -0.002% at -40 C; misfit 3e-5
   * - the tones on sample 1 at slow_cold, 2.3 V and 95 C, where the ``.ac`` converges, from its
       power-up state, at reltol 1e-4, 1e-5 and 1e-6
     - 1.113710 against 1.113719 MHz (-0.001%), gain 0.69867 against 0.69874, misfit 5.8e-5, in
       78 to 82 s; with steps of an 8000th of the base, +0.025 to +0.030% in 130 to 137 s
   * - the same with 5 mV tones in phase at t = 0, 5 us of settling and reltol 1e-4
     - misfit 1e-3, refused; 0.45 mV at the output off the tones
   * - sample 2 at 95 C, whose ``.ac`` finds no operating point
     - 1.12158 MHz, gain 0.70392, misfit 4.5e-5 (steps of an 8000th)

A part measured so prints "no operating point; f0 ... from tones in a transient" on the bench's
log. The stepping attempts are no longer tried after a power-up: from the power-up state Newton's
method alone is tried, then the tones. In the trim run above those attempts had taken 3 to 5
minutes each.
