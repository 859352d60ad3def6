Trim span ran out at slow_cold with mismatch
============================================

At slow_cold the part trimmed to code 61, leaving 1.2% of span above the target, while at
fast_hot code 0 left 8.7% below it. The PTAT pair was one emitter against eight, and the kit's
npn13G2 area mismatch (10% at one emitter) gave the PTAT current a sigma near 5%. In 8 mismatch
samples at slow_cold two clipped at code 63 and one ended 3.44% low after trim. The locked
mismatch rows run at tt only, so no row showed it.

Fix: 30 DAC reference units instead of 32 centre the span (f0 at code 32 is 1.213 MHz at tt), and
the pair is 4 against 32 unit emitters, which halves the sigma of the PTAT current. The rows
f0_trimmed_slow_cold and f0_trimmed_fast_hot repeat the trim with mismatch at those corners.
