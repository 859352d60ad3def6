Loop nets on the east trunks moved f0 by 3%
===========================================

The drawn core gave every net that touched more than one routing channel a Metal3 track to a Metal4
trunk east of the rows. The translinear loop's nets crossed the whole block that way: ``level``
carried 87.1 fF, ``bottom`` 72.8 fF, ``z_cascode_gate`` 70.3 fF and ``middle`` 45.1 fF of 998 fF of
wiring. Their lag in the loop acts as inductance in series with Rx. At code 32 and tt the extracted
core gave f0 1.2479 MHz and Q 0.438 against 1.2119 MHz and 0.465 on the schematic, and the X-port
impedance at 1.154 MHz (bench ``cccii``, Z held) had a phase of +0.71 deg against -0.19 deg.

Fix: only the ports and the supplies go to trunks. The tracks of an inner net meet on a Metal4 riser
within their own span. The power-down switches of ``level``, ``input_collector`` and the cascode
nodes stand at the loop row's east end, and that of ``z_cascode_gate`` above the Z-mirror shift NPN,
which the mirrored loop row puts at its west end. The sinks of ``bottom`` and ``z_cascode_gate`` form
the middle row of the sink array. Row x_port_phase of the drawn core holds the phase.

.. list-table:: Extracted core against schematic, code 32, tt (bench ``response``, bench ``cccii``)
   :header-rows: 1

   * - Core
     - level (fF)
     - bottom (fF)
     - z_cascode_gate (fF)
     - middle (fF)
     - f0 (MHz)
     - Q
     - X-port phase (deg)
   * - schematic
     -
     -
     -
     -
     - 1.2119
     - 0.465
     - -0.19
   * - extracted, trunks
     - 87.1
     - 72.8
     - 70.3
     - 45.1
     - 1.2479
     - 0.438
     - +0.71
   * - extracted, risers
     - 20.9
     - 13.2
     - 17.6
     - 6.6
     - 1.2169
     - 0.465
     - -0.03

These figures are of the core before the change of the note "Pull-up pair saturated at ff and -40 C,
its cascode at ss and 95 C". With that change the schematic gives 1.2147 MHz and Q 0.465, the
extracted core 1.2218 MHz (+0.58%) and Q 0.466, and the X-port phase is -0.07 to +0.11 deg on the
schematic and +0.18 to +0.35 deg extracted, at the three corners.

The first script with risers failed DRC on minimum area (M3.d, M4.d): a track with one terminal
and a trunk with one end were shorter than 0.144 um2. Tracks are now at least 0.8 um long, and so
are trunks.
