Control logic
=============

``ctrl`` gates the 6-bit trim code by the enable and gives each bit and the enable in both
polarities to the level shifters: B[i] = TRIM[i] and EN, BB[i] = not B[i], ENO = EN and ENOB = not
EN. It is combinational and runs on VDDD, 1.08 to 1.32 V. With EN low every B is low and every BB
high, whatever TRIM is, so the DAC steers every binary unit to its dump node.

The source is ``rtl/ctrl.sv``. ``ip/ctrl.spice``, which the analog benches simulate inside
``argon_tone``, is generated from it by ``rtl/ctrl_netlist.py`` (``make ctrl``): Yosys maps the RTL
onto the kit's typical Liberty (``sg13g2_stdcell_typ_1p20V_25C``), and the script types each cell
out with its pins in the order of the kit's SPICE netlist of the standard cells. The result is six
``sg13g2_and2_1``, six ``sg13g2_nand2_1``, one ``sg13g2_buf_1`` and one ``sg13g2_inv_1``. ENO equals
EN in the RTL; the synthesis inserts the buffer for it, as the stock flow does, so that the port has
a driver of its own. Constants, which only a faulty RTL gives, come from the kit's tie cells. The
check ``rebuilt`` of ``signoff/argon_tone.toml`` compares the committed netlist with the one that
``make ctrl-rebuilt`` writes to ``build/ctrl/rebuilt/``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - TRIM0 to TRIM5
     - input
     - Trim code, VDDD logic, static
   * - EN
     - input
     - Enable, VDDD logic, high is on
   * - B0 to B5
     - output
     - TRIM gated by EN, to the bit shifters' D inputs
   * - BB0 to BB5
     - output
     - Complements of B, to the bit shifters' DB inputs
   * - ENO, ENOB
     - output
     - EN and its complement, to the enable shifter
   * - VDDD
     - supply
     - Core-logic supply, 1.08 to 1.32 V
   * - VSS
     - ground
     - Ground

Bench
-----

Bench ``ctrl_sim`` (``rtl/ctrl_sim.sh``) runs ``rtl/ctrl_tb.sv`` in Icarus on the RTL and, in the
same run, on the gate netlist that the generator's synthesis writes as Verilog, with the kit's
Verilog cell models. The testbench holds a model of the analog side, the DAC law of
``ip/dac.spice``: I0 = ILSB (36 + code) with EN high and no current with EN low, and f0 proportional
to the square root of I0, against code 32. A bit steers its unit to I0 only when B is 1 and BB is 0.

- Power-up: EN low with TRIM driven at two codes, then with TRIM undriven. Every output bit that is
  X or Z counts in ``unknown_outputs``.
- Walk: all 64 codes with EN low, then with EN high. Each code checks the 14 shifter inputs, the
  I0 that the model makes of them against the code's I0, and the implied f0 ratio against
  sqrt((36 + code)/68). With EN high f0 must rise at every step. Each miss counts in
  ``failures``.

Both figures are printed only after the last step. A run that stops early, or hangs and meets the
time-out at 1 ms of simulated time, prints neither, and the script exits non-zero when compilation
or simulation fails.

The planted fault ``tests/faults/ctrl_enable_width.patch`` replicates EN five times for six bits, so
B5 is never set and codes 32 to 63 give the I0 of codes 0 to 31. On a patched copy the bench gives
``failures = 194`` (both designs, codes 32 to 63), and row ctrl_bench fails.

Flow
----

Bench ``ctrl_flow`` (``flow/ctrl/run_flow.py``) runs the stock OpenROAD flow of ``$FLOW_HOME`` on
``rtl/ctrl.sv`` for platform ihp-sg13g2 with ``flow/ctrl/config.mk``, in the bench's own folder
under ``build/`` on two cores. The corners are the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty, the two ends of VDDD. ``flow/ctrl/constraint.sdc`` times the static pins against a
virtual clock of 10 ns with 0.2 ns setup and 0.05 ns hold uncertainty, port budgets of 2.0 ns
(0.1 ns and 0 ns at hold), an ``sg13g2_buf_4`` driving each input, 10 fF on each output (an estimate
of the level shifter's 4 um input device with its wire) and a derate of 0.95 early and 1.05 late on
cells and nets. In the flow's final session, after extraction, ``flow/ctrl/corner_reports.tcl``
writes the worst setup and hold path at each corner. The script reads the slack from those reports,
the routing violations from the flow's metrics of its detailed route, and fails if a report is
missing or the final SDC lacks the derate. The die is 160 x 160 um, since the stock power ring wants
a core of 100 um or more. The placed netlist has the flow's port buffers, which ``ip/ctrl.spice``
does not.

Results
-------

From ``signoff sim signoff/argon_tone.toml ctrl_sim --corner tt`` and ``... ctrl_flow --corner tt``
on the RTL of this commit. The flow bench took 44 s on two cores.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - ctrl_bench
     - ctrl_sim.failures
     - 0
     - 0
   * - ctrl_unknowns
     - ctrl_sim.unknown_outputs
     - 0
     - 0
   * - ctrl_setup_slow
     - ctrl_flow.setup_slack_slow_ns
     - at least 0 ns
     - 4.96 ns
   * - ctrl_setup_fast
     - ctrl_flow.setup_slack_fast_ns
     - at least 0 ns
     - 5.46 ns
   * - ctrl_hold_slow
     - ctrl_flow.hold_slack_slow_ns
     - at least 0 ns
     - 0.34 ns
   * - ctrl_hold_fast
     - ctrl_flow.hold_slack_fast_ns
     - at least 0 ns
     - 0.17 ns
   * - ctrl_routed
     - ctrl_flow.route_violations
     - 0
     - 0

The routed block has 35 standard cells besides fill, 263 um2 of them, in a die of 25600 um2. The
worst setup path at the slow corner runs from EN through its input buffer, a placement buffer, an
``sg13g2_and2_1`` and the output buffer to B3 in 0.84 ns.

With the generated netlist in place of the earlier hand-written one, which had the same cells with
TRIM on pin A and EN on pin B, bench ``levels`` at tt (``signoff sim signoff/argon_tone.toml levels
--corner tt --samples 0``, schematic of ``ctrl``, ``lvlshift`` and ``vddd_ok``) gives a bit delay of
6.22 ns against 6.17 ns with the hand-written netlist, and the same levels, and bench ``tone`` at tt
(the whole circuit, ``cccii`` extracted from its layout and the other blocks from their schematics)
gives a gain of 0.662 (rows main_tt and main, 0.50 to 0.75).
