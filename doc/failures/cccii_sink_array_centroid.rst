NMOS sink array was not common-centroid
=======================================

The nine 8u/4u sink units of ``cccii`` stood in a 3 x 3 array with the reference in the middle.
With one reference unit, three ``Nz`` units and one ``Nz_shift_sink`` unit, three sinks had an odd
count, and only one of them can hold the centre: ``Nz`` sat a third of a pitch off it and
``Nz_shift_sink`` at an edge, while the layout script called the array common-centroid.

Fix: each unit is drawn as two 4u/4u halves, 18 in three rows of six, point-symmetric about the
array's centre, so every sink has an even count and its centroid at the centre. The middle row is
given the same channel height on both sides, so that it sits midway between the others. The layout
script stops with an error when a sink's centroid is more than 10 nm off the reference's.
