Z-mirror input left saturation at ff and -40 C
==============================================

The Z mirror's input device sat one NPN VBE below its own gate, through a shift NPN. The voltage
across the input device was its VSG less that VBE. At ff the PMOS threshold is low, and at -40 C
the VBE is high, so at fast_hot and -40 C only 0.124 V was left (trimmed code 7, from the trim
bench's operating point). The Z copy rose to 1.100 times its input, the pull-up pair carried
0.926 of 2 I0, and f0 at -40 C fell 2.69% below its 27 C value.

Fix: the shift is a wide PMOS diode in its own well (``XPz_shift`` in ``cccii``), so the input
keeps the difference of two overdrives across it, and both mirror devices are 3u/2u. The row
z_mirror_vsd holds at least 0.3 V at -40 C and 95 C at every corner.
