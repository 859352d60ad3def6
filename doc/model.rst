Verilog-A model
===============

The model describes the filter about its operating point, in continuous time, so that it runs in
any .ac or small-signal transient. It is the module ``argon_tone_model`` in ``model/argon_tone.va``,
with the pins ``in``, ``out`` and ``vss``. ``make model`` compiles it with OpenVAF into
``build/model/argon_tone.osdi``, and a deck loads it with ``pre_osdi``. Every parameter comes from
block simulations at the same corner and temperature, which the model bench makes.

Equations
---------

The DAC sets I0, and I0 sets the conveyor's figures through re = VT/(2 I0), with VT taken from the
simulator's temperature::

    I0    = i_fixed + sum over bits k of b_k i_bit_k
    Rx    = rho re + rs
    Lx    = lx_0 + lx_1 re + lx_2 re^2
    p     = p_0 + p_1 re        for alpha, tau_alpha, beta, tau_beta, gz, cz, gy, cy, cyx

The conveyor's ports, with ix the current into X and with X and Z tied::

    V(x)  = beta / (1 + s tau_beta) V(y) + (Rx + s Lx) ix
    iz    = alpha / (1 + s tau_alpha) ix + (gz + s cz) V(x)
    iy    = (gy + s cy) V(y) - s cyx V(x)

The passives, VREF and the buffer::

    C1 from IN to Y
    R1 + r_vref + s l_vref from Y to ground
    C2 + c_buffer + c_wire_x from X=Z to ground, c_wire_y from Y to ground
    V(out) = gain / (1 + s / (2 pi pole)) V(x)

With alpha = beta = 1, no lags and no loads, this is the bandpass of the plan, with
f0 = sqrt((1 + alpha) / (Rx R1 C1 C2)) / 2 pi. The tests in ``tests/test_model.py`` compile the
module and hold it to that form.

Parameters
----------

The model bench (``argontone/model_bench.py``, with its block decks in ``argontone/model_blocks.py``
and the fit in ``argontone/model.py``) runs these blocks at -40, 27 and 95 C with the corner's
process and supply, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. ``cccii`` is the extracted
core and the other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
     - Taken as
   * - i_fixed, i_bit0 to i_bit5
     - ptat, vref and dac settle 60 us after a 10 us supply ramp at code 32. The DAC alone then runs an
       operating point at codes 0, 1, 2, 4, 8, 16, 32 and 63 from the PTAT current of that run
     - I0 at code 0, and each single bit less code 0. Code 63 checks the sum
   * - r_vref, l_vref
     - the same three blocks, .ac from the settled state with 1 A into VREF
     - VREF's impedance at 1.154 MHz
   * - rho, rs, lx_0 to lx_2 and the p_0, p_1
     - ``cccii`` at the I0 of codes 0, 32 and 63. One copy, with X and Z tied and Y fed through an
       rppd R1 from VREF, gives the operating point. Four copies held there are each driven at one
       port: X=Z, Y, X with Z held, and Z with X held
     - each figure near the f0 that its I0 gives, then fitted over the three I0
   * - r1, c1, c2
     - R1 (rppd), the four cap_cmim plates of C1 and of C2, at the operating-point voltages
     - R1 at 10 kHz, C1 and C2 at 1.154 MHz
   * - gain, pole, c_buffer
     - ``buffer`` with VREF and its pin load of 2 pF and 100 kOhm
     - the one pole whose magnitude fits the buffer's from 0.5 to 2.5 MHz, the input capacitance at
       1.154 MHz
   * - c_wire_y, c_wire_x
     - read from the estimated wire loads in ``ip/argon_tone.spice``
     - as written

The conveyor's figures are taken so that the model meets the X=Z node of the extracted core near
the filter's own f0. alpha and tau_alpha are the one pole through Z over X. The Z port's admittance
gives gz and cz. What the node's admittance leaves after the Z port is (1 + alpha)/Zx, so::

    Zx = (1 + alpha(s)) / (Ynode - Yz),   Rx = Re Zx,   Lx = Im Zx / w

and beta(s) follows from the node's current per volt at Y, which is -(1 + alpha(s)) beta(s) / Zx.
Each I0's figures are taken at the f0 that a bandpass with that Rx and alpha would have, found in
four steps from 1.154 MHz. Lx passes exactly through the three I0, because it changes sign between
them: the node's capacitance makes it negative, and the loop's lag positive.

Only the buffer's magnitude is fitted, since OUT is its output and its phase does not move the peak
of ``|H|``. The peak of this low-Q bandpass is flat, so the slope of any magnitude in the band moves
f0. A pole fitted to the buffer's phase at 1.154 MHz left f0 0.2% high.

The wiring lag of the drawn core enters the model through tau_alpha, tau_beta and Lx. Rerun on the
tt fit with those three set to zero, the model's f0 lies 0.75%, 0.99% and 1.11% below the whole
circuit's at codes 0, 32 and 63.

Fitted figures at each corner's own temperature, at code 32, from the runs below:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - slow_cold, -40 C
     - fast_hot, 95 C
   * - PTAT current into the DAC (uA)
     - 1.020
     - 0.719
     - 1.389
   * - I0 at code 32 (uA), LSB (nA)
     - 2.314, 34.03
     - 1.631, 23.99
     - 3.150, 46.32
   * - R1 (kOhm), C1 = C2 (pF)
     - 6.496, 30.04
     - 7.076, 33.03
     - 5.926, 27.05
   * - rho, Rx (kOhm), Lx (uH)
     - 1.025, 5.754, -1.06
     - 1.013, 6.278, -2.64
     - 1.034, 5.227, -0.32
   * - alpha, tau_alpha (ns)
     - 0.9947, 6.07
     - 0.9943, 6.50
     - 0.9957, 5.77
   * - beta, tau_beta (ns)
     - 0.9954, 2.37
     - 0.9953, 2.68
     - 0.9954, 2.08
   * - Z output resistance (MOhm)
     - 7.8
     - 9.3
     - 6.4
   * - buffer gain, pole (MHz)
     - 0.962, 17.0
     - 0.959, 16.2
     - 0.964, 17.3

The DAC's bits add up: code 63 lies within 0.0001% of the sum of its bits at every corner.

Against the transistors
-----------------------

Row model_f0 holds ``|f0 model / f0 circuit - 1|`` to 2% at codes 0, 32 and 63. The whole circuit,
with the extracted core, powers up at code 32, and its .ac at each code starts from that state. f0
is the peak of ``|H|`` from IN to OUT on both. The figures come from the model bench of the whole
``signoff run signoff/argon_tone.toml`` whose results the README gives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f0 circuit (MHz)
     - f0 model (MHz)
     - Error
   * - tt, 27 C
     - 0 / 32 / 63
     - 0.8948 / 1.2290 / 1.4754
     - 0.8934 / 1.2271 / 1.4753
     - -0.15% / -0.16% / -0.01%
   * - slow_cold, -40 C
     - 0 / 32 / 63
     - 0.7468 / 1.0229 / 1.2292
     - 0.7456 / 1.0224 / 1.2300
     - -0.17% / -0.04% / +0.07%
   * - fast_hot, 95 C
     - 0 / 32 / 63
     - 1.0923 / 1.5017 / 1.8019
     - 1.0904 / 1.4983 / 1.7997
     - -0.17% / -0.23% / -0.12%

The block runs themselves hold the whole circuit closer than that. At tt and code 32, from 0.9 to
1.5 MHz, the conveyor's and the buffer's responses give the whole circuit's X over Y within 0.04%
and its OUT over X within 0.05%, probed on its internal nodes, and VREF's impedance within 0.1 Ohm.
What is left is the model's form. The real part of the extracted core's Zx falls 0.1 to 0.3% from
0.9 to 1.5 MHz, which R + sL does not follow, and VREF's impedance (51.4 + j14.5 Ohm at 0.9 MHz,
52.3 + j15.3 Ohm at 1.5 MHz, tt) is not r + sL either. Each costs about 0.1% of f0. Two other forms
for Zx did worse. An s^2 term followed the real part near f0 but gave the X port a negative
resistance near 9 MHz at code 0, where the model then peaked. Rx/(1 + s tau) + s Lx matched the
real part's slope, and in a rerun of the model's equations in Python on the tt runs it moved f0
0.15 to 0.2% further from the circuit.

Failures on the way
-------------------

The first fit left out VREF's impedance in series with R1 and the top level's wire loads on Y and
X, and fitted Lx as lambda re^2 and the buffer's pole to its phase. In the first bench run at tt,
on the drawn core as it was then, the model's f0 stood 0.47% to 1.09% above the circuit's. All four
are now as described above.

At fast_hot and -40 C the conveyor deck found no operating point without ngspice's transient op,
which the bench refuses. The copies with X=Z held by a source started from 1 V. They now run in a
second deck, whose sources start at the operating point of the free copy from a first deck.

Maps of f0 against code
-----------------------

``make maps`` runs the model bench at tt, slow_cold and fast_hot into ``build/model_runs/`` and
then ``python3 -m argontone.model_maps build/model_runs``. That writes the model's f0 at every code
and at -40, 27 and 95 C to ``doc/maps.csv``, draws ``doc/maps_f0.png`` with the whole circuit's f0
at the three compared codes, and runs the production trim (``argontone/trim.py``) over each map into
``doc/maps_trim.csv``. The maps are at each corner's own supply. The production trim takes f0 at
code 32 and 27 C from the map, and the error and the drift are then read from the map at the
trimmed code. The figures below are from ``make maps`` on this landing's tree and are the model's, not the
transistors'. ``python3 -m argontone.model_maps FOLDER DESCRIPTION`` draws them from model runs
elsewhere than ``build/model_runs``.

.. image:: maps_f0.png

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - f0 at code 32, 27 C (MHz)
     - Trimmed code
     - f0 at 27 C (MHz)
     - Error
     - Drift, -40 to 95 C
   * - tt
     - 2.5
     - 1.2271
     - 24
     - 1.1532
     - -0.07%
     - 1.89% (95 C)
   * - slow_cold
     - 2.3
     - 1.0041
     - 54
     - 1.1519
     - -0.18%
     - 2.22% (95 C)
   * - fast_hot
     - 2.7
     - 1.5238
     - 3
     - 1.1532
     - -0.07%
     - 1.56% (95 C)

These are not the trim rows, which trim at 2.5 V on the transistors (bench ``trim``). The model's
maps were not run at 2.5 V at slow_cold and fast_hot.
