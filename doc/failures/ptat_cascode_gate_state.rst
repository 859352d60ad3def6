PTAT cascode gate held its own loop off
=======================================

The gate of the NMOS collector cascodes in ``ptat`` was first fed from a copy of the PTAT mirror. The
mirror only conducts while the cascodes do, so the cascode gate formed a second self-biased loop with a
state of its own: cascode gate at 0.4 to 0.7 V, both cascodes off, the follower's gate near VDD and both
NPNs saturated. The start-up leg only watches the main loop and could not pull the circuit out of it.
The operating-point search stalled in that state at tt and slow_cold, and one whole-circuit operating
point landed in a wrong state with f0 at 0.91 MHz and a gain of 0.47 (``trim`` bench at tt, 2.3 V).

Fix: the cascode gate is fed by one long PMOS switched by ENHB (0.3 to 0.7 uA over corners), which
does not depend on the mirror. ptat and vref now find their operating point by gmin stepping alone
at tt, slow_cold and fast_hot, and the whole circuit does so in about 10 s.
