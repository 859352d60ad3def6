Power-up stopped at ss, -40 C and 2.3 V
=======================================

After the PTAT pair became 4 against 32 unit emitters, the power-up transient that every .ac bench
starts from stopped at ss, -40 C and 2.3 V with "timestep too small", 9.4 us into the ramp. That is
the moment VDDD_OK trips and the whole part enables at once. A 100 ns step limit or a 10 us ramp
failed the same way; ``trtol=1`` got through, at five times the run time.

Fix: a power-up that stops with a timestep too small is run once more with ``trtol=1``
(``argontone.spice``). The first log is kept beside the second.
