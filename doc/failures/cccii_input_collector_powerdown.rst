Conveyor input NPN drew base current in power-down
==================================================

The first power-down of ``cccii`` pulled the collector of the input NPN to VSS. With Y still charged
to VREF through R1, the NPN's base-collector junction then conducted and drew about 21 uA from Y.

Fix: in power-down the input NPN's collector is shorted to Y, so its base-collector junction carries
no bias.
