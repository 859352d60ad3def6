VREF overshot when charging C1 at enable
========================================

At enable VREF charges C1 (30 pF) through R1. A fast error amplifier in ``vref`` wound up during that
slew and VREF overshot to 1.42 V before settling, which lifts Y and X with it.

Fix: the error amplifier is a slow PMOS-input OTA with 5 pF on its output, and the output stage is a
flipped follower (PMOS follower with an NPN shunt), which keeps the low output impedance while the
outer loop stays slow.
