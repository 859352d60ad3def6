Loop ringing hidden by a 5 ns step
==================================

The step bench moved each loop by a small step in one transient with a 5 ns step limit, and read
0% overshoot for every loop at every corner. The VREF flipped follower's loop crosses unity near
450 MHz and the PTAT loop near 75 MHz, so ringing at their speed could not show.

The bench now takes each loop's gain by Tian's probe at the operating point, and steps each loop
with a time step of 1/50 of its own crossover period. That showed 18 to 20 degrees of phase margin
in the PTAT loop and 45 to 48 in the VREF follower, with overshoot up to 26.6%.

Fix: 1 pF on the PTAT drive node brings its crossover near 9 MHz, below the base node's pole, and
the VREF follower's feedforward capacitor is 10 fF instead of 5 fF (60 degrees at slow_cold). Row
loop_phase_margin holds each loop at 50 degrees or more. 15 fF gave more margin but raised VREF's
impedance at 10 MHz to 122 Ohm at slow_cold; with 10 fF it is 108.8 Ohm, still over its row.
