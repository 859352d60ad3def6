argon-tone datasheet
====================

argon-tone is a trimmed second-order bandpass filter for the 1.154 MHz pilot tone of a monitor
photodiode, on IHP SG13G2. A CCCII+ of npn13G2 devices with X and Z tied drives C2; C1 and R1 at its
Y input make the high-pass, and the conveyor's intrinsic resistance Rx = VT/(2 I0) with C2 makes the
low-pass. I0 is a ΔVBE current over rppd, the material of R1, so Rx tracks R1 and the gain at f0 is a
ratio of like parts. The process spread of the resistors and capacitors is trimmed once, by a 6-bit
code, at 2.5 V and 27 C.

::

    IN ── C1 ──── Y ─┬──────────────┐
                     R1            CCCII+ ── X=Z ──┬── buffer ── OUT
                     │               │             C2             (2 pF ∥ 100 kΩ)
                   VREF ◄── vref    I0 (mirrored in cccii)
                                     ▲            VSS
    TRIM[5:0], EN ─► ctrl (1.2 V) ─► lvlshift ─► dac ◄── ptat
                                       ▲
                            VDDD ─► vddd_ok

    H(s) = (1+α) s R1 C1 / (s² Rx R1 C1 C2 + s ((1+α) R1 C1 + Rx C2) + (1+α))

With C1 = C2 = 30 pF (cap_cmim), R1 = 6.5 kOhm (rppd) and Rx = R1, f0 is 1.154 MHz, the gain at f0
is 2/3 and Q is 0.47. I0 = ILSB (36 + code), so f0 follows sqrt(36 + code).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Description
   * - IN
     - input
     - 50 mVpp at f0 for the distortion figure
     - Analog input, AC-coupled through C1, driven through 100 Ohm with 20 ns edges
   * - OUT
     - output
     - about 1.5 to 1.8 V DC
     - Buffered bandpass output for 2 pF and 100 kOhm to VSS; pulled to VSS when EN is low
   * - TRIM[5:0]
     - input
     - VDDD logic, static
     - Trim code
   * - EN
     - input
     - VDDD logic, static
     - Enable, high is on
   * - VDD
     - supply
     - 2.3 to 2.7 V
     - Analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - Core-logic supply of ``ctrl`` and of the level shifters' inputs. Must be within its range
       before VDD starts to ramp.
   * - VSS
     - ground
     -
     - Ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VDDD
     - Temperature
     - Resistors, capacitors, HBTs
   * - tt
     - tt
     - 2.5 V
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 2.3 V
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 2.7 V
     - 1.32 V
     - 95 C
     - bcs

The trim rows are also run at 2.3, 2.5 and 2.7 V at each corner, and the trimmed part at -40, 27
and 95 C.

Results
-------

Every figure below comes from one whole ``signoff run signoff/argon_tone.toml`` of this landing's tree, whose spec check passed 45 of 47 items; the other two, rows f0_code32_spread and vref_impedance, stand in ``signoff/pending`` with their reasons. "Extracted" means the whole
circuit with ``cccii`` extracted from its layout and every other block from its schematic; "model"
means the Verilog-A model fitted in the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure (row)
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - f0 at code 32, 2.5 V, 27 C
     - 1.2290 MHz
     - 1.0072 MHz
     - 1.5268 MHz
     - extracted, bench ``trim``
   * - Trimmed code
     - 24
     - 53
     - 3
     - extracted, bench ``trim``
   * - f0 after the trim, at 2.3 / 2.5 / 2.7 V (f0_trimmed, ±2%)
     - -0.23 / +0.13 / +0.09%
     - -0.85 / -0.50 / -0.14%
     - +0.15 / +0.13 / +0.11%
     - extracted, bench ``trim``
   * - Drift, -40 to 95 C, at 2.3 / 2.5 / 2.7 V (f0_drift, 3%)
     - 1.94 / 1.97 / 1.72%
     - 2.31 / 2.35 / 2.36%
     - 1.72 / 1.53 / 1.59%
     - extracted, bench ``trim``
   * - Gain at f0 after the trim, -40 to 95 C (gain_f0, 0.50 to 0.75)
     - 0.635 to 0.649
     - 0.700 to 0.721
     - 0.546 to 0.555
     - extracted, bench ``trim``
   * - Gain of a 50 mVpp tone at code 32 (main, 0.50 to 0.75)
     - 0.659
     - 0.639
     - 0.649
     - extracted, bench ``tone``
   * - THD at f0, 50 mVpp, trimmed code (thd, 1%, stretch)
     - 4.65%
     - 5.07%
     - 4.29%
     - extracted, bench ``thd``
   * - I0 error 20 us after a 10 us VDD ramp with VDDD already up, and after EN rises (startup, 1%)
     - 0.003%
     - 0.150%
     - 0.0001%
     - extracted, bench ``startup``
   * - Supply current at codes 0 / 32 / 63 (supply_current, 100 uA)
     - 78.5 / 88.8 / 98.7 uA
     - not a row
     - not a row
     - extracted, bench ``idle``
   * - Largest NPN VCE, all events (npn_vce, 1.5 V)
     - 1.345 V
     - 1.314 V
     - 1.480 V
     - extracted, bench ``vce``
   * - VREF (vref_level, 1.05 to 1.10 V)
     - 1.077 V
     - 1.078 V
     - 1.074 V
     - schematic, bench ``references``
   * - Buffer pole (buffer_pole, 17 MHz)
     - 20.2 MHz
     - 18.7 MHz
     - 21.2 MHz
     - schematic, bench ``buffer``
   * - f0 of the model against the transistors, codes 0 / 32 / 63 (model_f0, 2%)
     - 0.15 / 0.16 / 0.01%
     - 0.17 / 0.04 / 0.07%
     - 0.17 / 0.23 / 0.12%
     - model against extracted, bench ``model``

With VDDD ramping together with VDD, I0 is not within 1% 20 us after VDD reaches 2.3 V at ss and
-40 C.

With mismatch, over 10 samples at tt and 8 at each extreme corner: f0 after the trim -0.15 to +0.61%
at tt, -0.88 to -0.57% at slow_cold and -0.50 to +0.65% at fast_hot, drift 1.74 to 2.19% at tt,
2.12 to 2.52% at slow_cold and 1.29 to 1.84% at fast_hot, and the sigma of f0 at code 32 over the tt
samples 1.049% of its mean, against the 1.0% of row f0_code32_spread (open). At slow_cold, 95 C, the
nominal part and every sample found no operating point by Newton's method, where the kit's npn13G2
card at wcs leaves it a basin of a few millivolts; bench ``trim`` measured them by seven small tones
on a transient held at the state that a ``.dc`` sweep of the temperature reaches, within 0.001% of
the ``.ac`` where both run (note "No
operating point of the trimmed part at ss and 95 C").

f0 against code
---------------

.. image:: plots/f0_code.png

The transistors' f0 at every code (bench ``sweep``, extracted, at each corner's own supply and
temperature). The model's maps, at every code and at -40, 27 and 95 C for each corner, are in
``doc/maps.csv`` (``make maps``, from the model benches of the same whole run):

.. image:: maps_f0.png

Drift
-----

.. image:: plots/drift.png

f0 of the trimmed part at -40, 27 and 95 C against its value at 27 C, at each corner's own supply
(bench ``trim``, extracted; at slow_cold and 95 C from the tones, where the part finds no operating
point). The rppd's +170 ppm/K alone moves f0 by about -170 ppm/K; the rest comes
from the transistors. The attempt to cancel it is the record "f0 drift, attempt 1" in ``doc/attempts/``.

Response
--------

.. image:: plots/response_tt.png

IN to OUT at code 32, tt (bench ``trim``, extracted).

Trim
----

I0 = ILSB (36 + code) spans 0.53 to 1.46 times its code-32 value, so f0 spans 0.728 to 1.207 times
f0 at code 32 in steps of 1.4% at code 0 to 0.5% at code 63. The spread of rppd and cap_cmim moves
f0 at code 32 from about 0.82 times its tt value (slow_cold) to 1.24 times (fast_hot), so the span
is centred on the geometric centre of those ends: with 30 DAC reference units f0 at code 32 is about
6.5% above 1.154 MHz at tt, and Rx equals R1 there near code 24, the code that the trim picks.
The specification places Rx = R1 at code 32, with I0 about 2.0 uA; the design gives that up (2.24
uA at code 32) so that fast_hot keeps 3.98% of span above its f0 and slow_cold 4.54% below (rows
trim_span_up and trim_span_down, 3% each). With the 34 reference units of the invariant, f0 at code
63 at slow_cold would be about 1.135 MHz, 1.6% short of 1.154 MHz before mismatch. ``signoff/pending``
lists the invariant as unmet (key ``invariant_rx_r1_code32``).

The production trim measures f0 once, at code 32, 2.5 V and 27 C, and returns the code whose
f0(32) sqrt((36 + code) / 68) lies nearest 1.154 MHz (``argontone.trim.production_code``). For
example, at tt the part measures 1.2290 MHz at code 32. The law predicts 1.1448 MHz (-0.80%) at
code 23 and 1.1545 MHz (+0.04%) at code 24, so the trim returns 24. Measured at code 24, 2.5 V and
27 C, f0 is then 0.13% above 1.154 MHz (bench ``trim``, extracted, the whole ``signoff run signoff/argon_tone.toml`` of this landing). The law's own error
and half a step, at most 0.7% near the top of the span, make up the rest of the ±2% of row
f0_trimmed.

Noise
-----

An estimate from ``.noise`` (bench ``noise``): ngspice's devices make no noise in a transient. The
bench first runs a lone rppd of R1's size and finds 1.000 times 4kTR, so the resistors' thermal
noise is in the models. At code 32 the output noise density at f0 and its integral over the -3 dB
band are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Density at f0
     - -3 dB band
     - In the band
     - 10 kHz to 100 MHz
   * - tt
     - 51.0 nV/rtHz
     - 0.48 to 3.10 MHz
     - 79.8 uVrms
     - 206 uVrms
   * - slow_cold
     - 48.7 nV/rtHz
     - 0.40 to 2.60 MHz
     - 70.1 uVrms
     - 184 uVrms
   * - fast_hot
     - 52.9 nV/rtHz
     - 0.58 to 3.77 MHz
     - 90.3 uVrms
     - 228 uVrms

These are from ``signoff sim signoff/argon_tone.toml noise --corner CORNER --samples 0`` on the same
commit, extracted core, at each corner's own supply and temperature; ``signoff run`` does not run the
bench, since no row uses it. A 50 mVpp tone gives about 11.5 mVrms at OUT, about 43 dB above the
noise in the band at tt.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Source
   * - ``cccii``, drawn
     - 7489
     - its layout, 71.63 x 104.28 um
   * - C1, C2 and R1
     - 41500
     - estimate
   * - ``ptat``
     - 13900
     - estimate
   * - ``vref``
     - 13600
     - estimate
   * - ``dac``
     - 5200
     - estimate
   * - ``buffer``
     - 3700
     - estimate
   * - ``lvlshift`` (7), ``ctrl``, ``vddd_ok``
     - 1300
     - estimate
   * - Total
     - about 86800
     - 

The drawn core's area is its layout's. The others are estimates by ``doc/area.py`` from their
devices: each device with an allowance for its diffusions, heads or plate enclosure, each block
doubled for wiring and ties. C1 and C2 take most of the area.
