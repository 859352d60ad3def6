Input NPN near 1.7 V during the supply ramp
===========================================

With the Z-mirror input at 6.5u/2u and the NMOS sinks at 16u/8u (record "Least NPN VCE, attempt
6"), bench ``vce`` on the schematic found the input NPN of the conveyor at 1.49 to 1.72 V from
collector to emitter during the supply ramp with EN high, against row npn_vce's 1.5 V.

Cause: the input collector's NMOS cascode had its gate on the pull-up cascode's base, which sits one
PMOS VSG above X or the mirror gate. During the ramp VREF, and with it Y, was still low while the
sinks already held the input NPN's emitter down, and the cascode base rose with VDD, so the
cascode passed VDD less its VGS to the collector.

Fix: the cascode's gate is on ``level``, two VBE above the input NPN's emitter, so the NPN keeps two
VBE less one VGS whatever the other nodes do. The cascode is 16u/1u, in weak inversion, and leaves
the NPN 0.38 V at ss and 95 C. The floor device on the cascode base went from 1u/1.5u to 1u/2.5u,
which keeps the pull-up pair under 1.5 V when EN rises at fast_hot. Bench ``vce`` on the schematic
then gave 1.4832, 1.3139 and 1.3449 V at fast_hot, slow_cold and tt.
