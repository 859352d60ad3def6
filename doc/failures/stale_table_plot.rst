Drift plot read a refused run's table
=====================================

The first ``make plots`` after the tones landed drew the nominal part at slow_cold 14.5% low at
95 C, while bench ``trim`` gave a drift of 2.31% there.

Cause: ``spice.run`` refused the ``.ac`` deck at 95 C, whose operating point had needed ngspice's
transient op, but ngspice had already written ``trimmed_95.txt`` from that unsettled state. The
bench measured the part by the tones instead, and the plot script read the stale sweep.

Fix: a refused run's tables are removed before ``spice.run`` raises, and the plot script takes f0
from the bench's tone line (``trim_bench.TONE_REPORTED``) where the bench measured a part so. The
drift plot then gives -2.31% at 95 C for slow_cold, as the bench does.
