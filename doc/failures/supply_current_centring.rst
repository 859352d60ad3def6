Supply current over 100 uA after the trim span was centred
==========================================================

With 30 DAC reference units in place of 32, I0 at code 63 rose by a sixteenth, and every copy of
I0 in ``cccii`` with it. The idle bench then read 100.03 uA at tt and code 63, over the 100 uA of
row supply_current.

Fix: the source that feeds the base of the pull-up cascode runs at I0/2 (a 4u/4u copy in place of
8u/4u); its follower only has to hold the cascode base. The idle bench reads 98.37 uA at tt and
code 63 after the change.
