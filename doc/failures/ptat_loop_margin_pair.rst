PTAT loop margin fell with the larger pair
==========================================

The PTAT pair went from 4 and 32 to 8 and 96 unit emitters, and its PMOS mirror devices from 2u/4u
to 4u/8u units, to bring the spread of f0 at code 32 under its row. The base node then carries the
bases of 104 emitters. The loop through Q1, its cascode and the base follower crossed at 6.44 MHz
with 41.5 degrees of margin at tt (bench ``step``, schematic of ``ptat``), under the 50 degrees of
row loop_phase_margin.

A first repair, 2 pF on the drive node in place of 1 pF, gave 58.4 degrees at tt and 55.3 at
fast_hot, but it slowed the start-up. The drive node charges from the start-up leg's fraction of a
microampere until Q1 conducts, and with EN rising at slow_cold I0 was still 0.77% short 20 us later
(bench ``startup``), against 1% in row startup and 0.03% with 1 pF.

Fix: the base follower's sink is two units (1 uA) instead of one, which doubles the follower's
transconductance and the frequency of the base node's pole, and the drive node has 1.5 pF. At
fast_hot the loop then crosses at 7.06 MHz with 55.1 degrees (bench ``step``), and with EN rising
at slow_cold I0 is within 0.145% after 20 us (bench ``startup``). With 1 pF and the two-unit sink
the margin at fast_hot was 47.3 degrees. The second unit adds 0.5 uA to the supply current.
