VREF impedance, attempt 2: a load capacitor on VREF
===================================================

20 pF (four cap_cmim of 70.7 um) from VREF to VSS, with the follower as built. Bench
``references`` at slow_cold, schematic, in a scratch copy: 133.1 Ohm at 10 MHz, against 108.8 Ohm
without it.

The output impedance rises with frequency, as the loop gain falls, so it is inductive at 10 MHz
(about 1.7 uH). A capacitor in parallel resonates with it near 27 MHz and raises the impedance
below that. A capacitor large enough to win at 10 MHz is far larger than C1 and C2 together.
