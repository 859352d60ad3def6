Power-up stopped at -40 C and 2.3 V
===================================

After the PTAT pair became 4 against 32 unit emitters, the power-up transient that every .ac bench
starts from stopped at -40 C and 2.3 V with "timestep too small", 9.4 us into the 5 us ramp (ss,
and later ff as well). That is the moment VDDD_OK trips, about 4 us after VDDD has settled at cold,
so the whole part enables at once at full VDD. A 100 ns step limit or 10 us ramps of both supplies
failed the same way. ``trtol=1`` got through, but took over 15 minutes on a loaded machine.

Fix: a power-up that stops with a timestep too small is run again with VDD ramping over 20 us while
VDDD still ramps over 5 us, so that the part enables while VDD is rising, and it settles for 20 us
(``argontone.spice``). At ff, -40 C and 2.3 V that took 138 s on the same loaded machine. The
first log is kept beside the second.
