Whole-circuit operating points were not trustworthy
===================================================

The .ac benches first asked ngspice for the whole circuit's operating point from zero. The search
failed at some corners, and where gmin and source stepping both failed ngspice fell back to a short
transient and reported success from a state that had not settled. At tt and 2.7 V that gave an f0
1.8% below the settled value and failed the trimmed-f0 row (bench ``trim``), while the same part at
-40 and 95 C solved normally.

Fix: every whole-circuit run now starts from a power-up, with both supplies ramping from 0 V and every
node at 0 V. The .ac benches take the node voltages 30 us after that power-up, at the same supply and
temperature, as ``.nodeset`` values: first the analog nets alone, then all but the logic, then every
net, since no one choice converged at every corner and mismatch sample. Most operating points then
converge in a few seconds. A run whose operating point still needs the transient fallback fails.

The order and the start state changed later; the document "Operating points at ss and 95 C" in this folder describes how they are found now.
