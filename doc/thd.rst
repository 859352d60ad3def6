Distortion at f0
================

This is the first recorded attempt on the stretch row thd (1% at f0, 50 mVpp). It is an analysis;
no circuit was changed for it.

Mechanism
---------

The conveyor is class A. X is driven by the pull-up pair, which carries 2 I0 + iX while the sink
below X holds 2 I0, and the translinear loop sets

    VX - VY = -VT ln(1 + a),    a = iX / (2 I0).

The small-signal resistance is VT / (2 I0), the intended Rx, but the law is exponential. Its
second-order term gives HD2 = a / 4 in the port itself, before the filter's feedback.

In the filter X and Z are tied on C2, and Z returns the X current into the same node, so X carries
half of C2's current at f0: iX = pi f0 C2 vX. With 2 I0 = VT / Rx,

    a = iX Rx / VT = (pi f0 Rx C2) vX / VT, about 0.71 vX / VT with Rx = 6.5 kOhm and C2 = 30 pF,

so a is about 0.46 at the tone's amplitude at X (about 17 mV), whatever I0 is. The feedback of the biquad
around the port brings the open port's 11% to about 4.6% at the output, the estimate of the
design review (Review of the first landing, L6). The thd bench measured 4.2 to 4.9% at the three
corners in the last whole run of the first landing.

Since a depends only on the swing at X, on f0 Rx C2 and on Q, raising I0 alone does not help:
Rx, and so the filter, would move with it.

Ways out
--------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Effect
     - Cost
   * - Half of Rx as rppd in series with X
     - The linear half does not distort; a and HD2 halve, and more rppd lowers them further
     - I0 doubles for the same Rx, the DAC span and supply current double, over the 100 uA row
   * - Class-AB X port (a complementary or translinear pull-down, sinh law)
     - The even terms cancel; HD3 is left, well under 1%
     - a second loop of PNP-like devices, which npn13G2 alone does not give; a new core and layout
   * - Smaller swing at X
     - HD2 falls with the swing
     - fixed by the filter's gain and the specified input

None of these fits the supply current row and the present core together, so the row stays open
in ``signoff/pending`` with its best figure.
