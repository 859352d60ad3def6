VDDD detector read high during a VDD ramp without VDDD
======================================================

The first ``vddd_ok`` let its sense node lag the VDD ramp. The long PMOS load has a large gate area,
which held the sense node near VSS while VDD rose, so the inverter chain read "VDDD present" and OK
went fully high with VDDD at 0 V (bench ``levels``, VDD ramp of 10 us).

Fix: a 22 x 22 um MIM capacitor from VDD to the sense node makes the node follow the ramp, and the
first inverter switches low, so a lagging sense node still reads as "VDDD absent".

A first hysteresis device (0.3/20 um) was then too strong, and OK never rose even with VDDD at 1.3 V.
It now shorts only the last load device, which gives about 0.1 V of hysteresis.
