Operating points at ss and 95 C
===============================

The trim bench powered the part up four times for each run (code 32, then the trimmed code at -40,
27 and 95 C) and took each operating point from its own power-up state, trying the nodeset
selections in turn. A failed attempt took one to four minutes, as ngspice went through gmin and
source stepping before it gave up, and at ss and 95 C most attempts fail: the first Newton
iteration from the nodesets gives NaN on every node, even from the settled power-up state at that
temperature. The sweep bench ran all 64 codes in one deck, so one failing code repeated all of them.
A trim run took up to 15 minutes and the sweep did not finish in 30 at two corners.

Fix (``argontone.spice``, ``argontone.trim_bench``, ``argontone.sweep_bench``):

- The part powers up once, at code 32. ``state_at_code`` moves that state to another code by taking
  each bit's nets from a bit that stood as the new one does, so every net can be a nodeset.
- Each selection is first tried by Newton's method alone (``gminsteps=0 srcsteps=0``), which fails
  in seconds, and only then with the stepping.
- The trimmed part at each supply and temperature starts from the code-32 state at 2.5 V and 27 C,
  as the trimmed part is taken there; where that fails, it powers up at that point. At tt, slow_cold
  and fast_hot, f0 from the code-32 state matched f0 from a power-up at the same point within 12 ppm
  and the Z-mirror VSD agreed to the 0.1 mV that the bench prints (each supply at each corner, in a
  scratch folder, against the power-up figures of the CI run of 742f00f).
- The sweep runs each code alone from the moved state.

At ss and 95 C the operating point still needs a power-up there and several attempts: one trim run
at slow_cold, 2.7 V took 15 minutes (``signoff sim signoff/argon_tone.toml trim --corner slow_cold
--samples 0``, in a scratch folder). Why the first iteration gives NaN there is not known.
