Kit generator's guard ring failed pSD.i, and crossing tie strips failed Cnt.b
=============================================================================

The first drawn core had six DRC errors of two kinds.

The PMOS devices that need a well of their own (the Z-mirror cascode and the level-shift diode) were
drawn by the kit's Magic generator with its guard ring (``guard 1``) and a gate contact at one end
only (``botc 0``). The generator then moves the device off the ring's centre, and the ring's nSD
comes within 0.4 um of the far end of the gate: pSD.i and pSD.i1. With contacts at both ends the
ring clears, but the second gate pad is below Metal2's minimum area (M2.d), and for the short
devices it would lie 0.2 um from the drain and source stubs, under M2.b's 0.21 um.

Fix: those devices are drawn without the generator's ring, as every other MOS, inside an n-well
that the layout script draws, with a tie bar 0.62 um west of the P+ diffusion.

The shared n-well's west and east tie strips crossed the horizontal strips, and the two contact
rows met at the crossings on different grids: Cnt.b. Fix: the vertical strips' contacts stop
0.5 um short of each horizontal strip.
