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

Cause, found later: many nets of the part hold a few fF at under a volt, less charge than ngspice's
default ``chgtol`` of 10 fC, so the truncation error of their charge was not checked and the step
grew past what Newton's method could follow at the enable edges. The same stop hit the vce bench
just after EN fell at fast_hot and -40 C, and 5.6 us after VDDD returned at slow_cold.

Fix at the cause: ``chgtol=1e-16`` (0.1 fC) in the power-up, vce and startup decks. Every power-up
that had stopped then ran through with a 10 ns step limit in about 30 s, the vce events at both
corners finished, and the startup bench dropped ``trtol=1``: its EN-rise transient at tt took 24 s
in place of 12.7 minutes (runs in a scratch folder, one deck at a time, on the same machine). The
20 us ramp stays as the fallback.
