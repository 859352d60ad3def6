DAC settled too slowly after enable
===================================

With the 0.35 x 80 um unit source of the plan, the DAC reference node carries the gate area of 131
units, and I0 took 20.6 us after ENH rose to settle within 1% with an ideal reference current. The
start-up row allows 20 us for the whole chain, PTAT included.

Fix: the unit is 0.35 x 40 um, which settles in 8.6 us. The worst |DNL| of the 30-sample mismatch run
rose from about 0.20 to 0.285 LSB, against the 0.5 LSB limit.
