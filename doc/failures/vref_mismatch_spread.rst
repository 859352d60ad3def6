VREF spread over mismatch
=========================

Over 10 mismatch samples at tt, bench ``references`` gave VREF from 1.040 to 1.117 V, outside the
1.05 to 1.10 V of row vref_level, with a sigma near 21 mV. VREF is 1.03 times VBE plus a PTAT drop of
0.35 V on R_top, so each 1% of the core current moves it by about 4 mV. The core current came through
two small mirrors from the PTAT input, and the NMOS pair of 2u/4u alone gave it a sigma near 3%.

Each share below is the sigma of VREF with only that group's mismatch switched on. The figures come
from operating points of ``ptat`` and ``vref`` over 30 fixed seeds at tt (schematic), which give the
same VREF as bench ``references`` at each seed.

.. list-table::
   :header-rows: 1

   * - group
     - before (mV)
     - after (mV)
   * - PTAT input (``ptat``, not changed)
     - 6.84
     - 6.89
   * - NMOS bias pair
     - 10.90
     - 2.75
   * - PMOS bias diode and core source
     - 3.35
     - 1.66
   * - OTA input pair
     - 3.12
     - 1.11
   * - OTA load mirror
     - 2.42
     - 1.67
   * - reference NPN
     - 2.73
     - 2.73
   * - all, 30 seeds at tt
     - 15.78
     - 8.21
   * - all, 30 seeds at slow_cold
     - 14.46
     - 6.68

The cascodes, the divider, R_top and the follower add less than 0.6 mV together. Bench
``references`` with the fix gives VREF from 1.0685 to 1.0915 V over its 10 samples at tt and from
1.0692 to 1.0907 V over 8 samples at slow_cold (schematic).

Fix: the NMOS bias pair is 8u/16u, the PMOS bias diode 8u/8u with a core source of two such units,
the OTA pair 8u/4u and its load 2u/8u. The longer diodes change the ratio to the copies at other
lengths, so the top source is 66u wide for 17.4 uA, the follower sink 2.2u for 3.6 uA and the
cascode sink 1.1u for 0.5 uA, and R_top is 351u long to put VREF back near 1.077 V.

A load of 4u/16u halved the load's share again but cost the VREF amplifier loop 3 degrees of
phase margin, from the pole of the larger mirror. 2u/8u costs 1 degree.

Four unit emitters for the reference NPN, with R_top 383u long to keep the level flat, halved its
share to 1.24 mV. But the larger PTAT drop weights the PTAT current's spread 10% more, and VREF
spread more in all: a sigma of 9.19 mV at tt against 8.16 mV with one emitter (30 seeds, with the
4u/16u load). The NPN stays a single emitter.
