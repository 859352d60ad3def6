# argon-tone

argon-tone is a trimmed second-order bandpass filter IP on IHP SG13G2. It picks the 1.154 MHz pilot tone out of
a monitor photodiode signal in an optical-link transceiver. The core is a single current-controlled conveyor
(CCCII+) of npn13G2 devices with R1 and two MIM capacitors. The conveyor's intrinsic resistance is
Rx = VT/(2 I0), and I0 is a ΔVBE current over an rppd resistor, the same material as R1. Rx therefore tracks R1,
the gain is a ratio of like parts, and only the RC spread is trimmed, once, by a 6-bit code.

```
IN ── C1 ──── Y ─┬──────────────┐
                 R1            CCCII+ ── X=Z ──┬── buffer ── OUT
                 │               │             C2             (2 pF ∥ 100 kΩ)
               VREF ◄── vref    I0 (mirrored in cccii)
                                 ▲            VSS
TRIM[5:0], EN ─► ctrl (1.2 V) ─► lvlshift ─► dac ◄── ptat
                                   ▲
                        VDDD ─► vddd_ok
```

With C1 = C2 = 30 pF, R1 = 6.5 kΩ and Rx = R1 the centre frequency is
f0 = sqrt((1+α)/(Rx R1 C1 C2))/2π = 1.154 MHz, the gain at f0 is 2/3 and Q is 0.47.
I0 = ILSB (36 + code) spans 0.53 to 1.46 times its code-32 value. The span is centred on the
process corners, so at tt Rx equals R1 near code 25, not at code 32 (datasheet, "Trim").

## Results

The figures below come from one whole `signoff run signoff/argon_tone.toml` of this landing's tree
on this machine (8 cores): tt (2.5 V, 27 C), slow_cold (ss, 2.3 V, -40 C, wcs passives and HBTs) and
fast_hot (ff, 2.7 V, 95 C, bcs), with every mismatch sample. The run took 35 minutes and 248
CPU-minutes; its spec check took 1993 s and passed 45 of 47 items, and the two that failed, rows
f0_code32_spread and vref_impedance, stand in `signoff/pending`. After that run, rows vref_level
and vref_level_mismatch_slow_cold moved from bench `references` to the short bench `vref_dc`, which
gives the same VREF to six digits at the three corners and in the eight slow_cold samples (`signoff
sim signoff/argon_tone.toml vref_dc`, schematic). Every
whole-circuit row simulates `cccii` extracted from its layout and the other blocks from their
schematics, which signoff labels "on the schematic".

| Row | Limit | Result | Status |
|---|---|---|---|
| main_tt, main: gain of the whole-circuit tone at code 32 | 0.50 to 0.75 | 0.639 to 0.659 | met |
| f0_trimmed: f0 after the trim, at 2.3, 2.5 and 2.7 V | ±2% | -0.85% to +0.15% | met |
| f0_drift: -40 to 95 C at the trimmed code | 3% | 1.53% to 2.36% (slow_cold, 2.7 V) | met |
| gain_f0: gain at f0 after the trim, -40 to 95 C | 0.50 to 0.75 | 0.546 to 0.721 | met |
| f0_trimmed_mismatch, f0_drift_mismatch: 10 samples at tt | ±2%, 3% | -0.15% to +0.61%, 1.74% to 2.19% | met |
| f0_trimmed_mismatch_fast_hot, f0_drift_mismatch_fast_hot: 8 samples | ±2%, 3% | -0.50% to +0.65%, 1.29% to 1.84% | met |
| f0_trimmed_mismatch_slow_cold, f0_drift_mismatch_slow_cold: 8 samples | ±2%, 3% | -0.88% to -0.57%, 2.12% to 2.52% | met |
| f0_code32_spread: sigma/mean of f0 at code 32, 10 samples at tt | 1.0% | 1.049% | missed, three recorded attempts |
| trim_span_up, trim_span_down: f0 at code 32 may move before the ideal code leaves 0 to 63 | 3% | 3.98% (fast_hot), 4.54% (slow_cold) | met |
| trim_low, trim_high: f0 at codes 0 and 63 over code 32 | 0.78, 1.18 | 0.7302, 1.1999 to 1.2017 | met |
| trim_monotonic, trim_step: steps between adjacent codes | 0%, 1.5% | 0.487% to 1.387% | met |
| dac_dnl: 30 mismatch samples at tt | 0.5 LSB | 0.287 LSB | met |
| dac_dnl_corners: DNL without mismatch at every corner | 0.5 LSB | 0.0004 LSB | met |
| startup: I0 20 us after a 10 us VDD ramp with VDDD already up; i0_vddd_off | 1%, 10 nA | 0.150%, 0.0001 nA | met |
| supply_current: codes 32 and 63, tt | 100 uA | 88.8 and 98.7 uA | met |
| npn_vce, npn_vce_enable_rise, npn_vce_power_down | 1.5 V | 1.4801, 1.4167 (fast_hot), 0.670 V | met |
| npn_vce_least: loop and cascode NPNs of the trimmed part | 0.25 V | 0.291 V (fast_hot, 2.3 V, -40 C) | met |
| npn_vce_least_mismatch_slow_cold: the same, 8 samples | 0.25 V | 0.278 V (sample 8, -40 C) | met |
| z_mirror_vsd: Z-mirror input of the trimmed part | 0.30 V | 0.318 V (fast_hot, -40 C) | met |
| z_cascode_margin: VSD less VDsat of the Z-mirror output cascode | 0.1 V | 0.540 V (slow_cold, 2.3 V, 95 C) | met |
| stability, loop_phase_margin | 20%, 50 deg | 14.2%, 52.6 deg (fast_hot) | met |
| vref_level, vref_level_mismatch_slow_cold (8 samples) | 1.05 to 1.10 V | 1.074 to 1.078 V, 1.069 to 1.087 V | met |
| vref_impedance | 100 Ohm | 101.8 Ohm (slow_cold) | missed, three recorded attempts |
| conveyor_rx | 0.95 to 1.10 | 1.028 to 1.046 | met |
| buffer_pole, buffer_gain, buffer_current | 17 MHz, 0.9, 8 uA | 18.7 MHz, 0.959, 10.4 uA (slow_cold) | met |
| model_f0: the Verilog-A model against the transistors, codes 0, 32 and 63 | 2% | 0.01% to 0.23% | met |
| ctrl_bench, ctrl_unknowns | 0, 0 | 0, 0 | met |
| ctrl_setup_slow, ctrl_setup_fast, ctrl_hold_slow, ctrl_hold_fast, ctrl_routed | 0 ns, 0 | 4.96, 5.46, 0.34, 0.17 ns, 0 | met |
| thd, f0_drift_stretch (stretch) | 1%, 1.5% | 4.29% to 5.07%, up to 2.36% | unmet |

The three planted faults (RP left at the length of a 1:12 pair, the DAC's bits one unit short,
and the enable replicated five times in the RTL) are caught in the same run (faults, 3 of 3), by
rows vref_level, dac_dnl_corners and ctrl_bench. At slow_cold the trimmed part finds no operating
point at 95 C by Newton's method, in the nominal part at each supply and in all eight mismatch
samples: above about 92 C the kit's npn13G2 card at wcs leaves ngspice's Newton method a basin of a
few millivolts. Bench `trim` then takes the part to 95 C by a `.dc` sweep of the temperature and
measures it without an operating point, by seven small tones on a transient held at that state and
a bandpass fitted to their responses, which lies within 0.001% of the `.ac` where both run (the
note "No operating point of the trimmed part at ss and 95 C"). Every open item, with its reason, is in
`signoff/pending`, which CI prints.

The datasheet, `doc/datasheet.rst`, gives every figure with its conditions, f0 against code at
each corner, drift over temperature, noise, area and the production trim.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| IN | input | | Analog input, AC-coupled through C1; driven through 100 Ω with 20 ns edges |
| OUT | output | | Buffered bandpass output, for 2 pF and 100 kΩ to VSS; pulled to VSS when EN is low |
| TRIM[5:0] | input | VDDD logic | Static trim code |
| EN | input | VDDD logic | Static enable, high is on |
| VDD | supply | 2.3 to 2.7 V | Analog supply |
| VDDD | supply | 1.08 to 1.32 V | Core-logic supply of `ctrl` and the level shifters' inputs. Must be within its range before VDD starts to ramp. |
| VSS | ground | | Ground and substrate |

## Blocks

| Block | File | Function |
|---|---|---|
| ptat | `ip/ptat.spice` | npn13G2 1:8 ΔVBE pair of 12 and 96 unit emitters over rppd, NMOS collector cascodes, cascoded PMOS mirrors, start-up leg |
| vref | `ip/vref.spice` | VBE plus PTAT reference at 1.08 V with a low-impedance follower; the return of R1 |
| dac | `ip/dac.spice` | 36 fixed and 63 binary cascoded NMOS unit sources steered to I0 or a dump node |
| cccii | `ip/cccii.spice` | class-A CCCII+ of npn13G2 devices with its I0 mirror and the cascoded Z mirror |
| buffer | `ip/buffer.spice` | PMOS source follower in its own well, biased from VREF over rppd |
| lvlshift | `ip/lvlshift.spice` | 1.2 V to VDD latch with a force-off input |
| vddd_ok | `ip/vddd_ok.spice` | holds every shifter off while VDDD is below about 0.8 V |
| ctrl | `rtl/ctrl.sv`, `ip/ctrl.spice` | TRIM gated by EN, both polarities; the netlist on the kit's 1.2 V standard cells is generated from the RTL by `rtl/ctrl_netlist.py` |
| argon_tone | `ip/argon_tone.spice` | top level with C1, C2 (cap_cmim) and R1 (rppd) |

## Layout

`cccii`, the conveyor with its I0 mirror and power-down switches, is drawn by `layout/cccii.tcl`, a
Magic script that places the kit's devices (the npn13G2 is the kit's fixed cell) and wires them on
Metal2 to Metal4. `make layout` writes `build/layout/cccii.gds`. Each inner net joins its tracks on
a local Metal4 riser, and only the ports and supplies run on the trunks east of the rows. Where the
floorplan asks, a channel's tracks run in a given order, so that `level`, the loop's most sensitive
net, runs beside nets that do not lag it (note "Coupling into level, not its load, lagged the loop"
in `doc/failures/`). Every power-down switch sits beside the device it parks. The loop NPNs sit in one row in one orientation,
in an order that cancels a linear gradient, between the Z-mirror shift NPN and the cascode NPN,
which stand at the row's ends in place of dummies (an npn13G2 with no current keeps ngspice from the
whole circuit's operating point; see `doc/failures/`). The I0 mirror is common-centroid about its
middle unit with dummies at its ends, the Z mirror is interdigitated, and the NMOS sinks are 18 half
units in three rows, point-symmetric, so that every sink has its centroid at the array's centre.
The script stops if one does not.

![cccii layout](doc/plots/cccii_layout.png)

| Figure | Value |
|---|---|
| Size | 71.63 x 104.28 um |
| Area | 7489 um2 |
| DRC, the kit's KLayout deck | no violation |
| LVS | 46 devices and 8 ports match |
| Extracted wiring | 485.7 fF, capacitance only |
| conveyor_rx, extracted, tt / slow_cold / fast_hot | 1.038 / 1.028 / 1.046 (0.95 to 1.10) |
| x_port_phase, extracted, tt / slow_cold / fast_hot | -0.050 / -0.186 / -0.065 deg (-0.4 to 0.4; the schematic gives -0.039 / -0.169 / -0.059) |

These come from `signoff run signoff/cccii.toml -j 2` (SIGNOFF PASS) on this layout before the whole run, which also plants the
layout fault `tests/faults/cccii_mirror_output.patch` and sees LVS catch it. Its bench keeps the
kit's self-heating on the extracted npn13G2. Every row of `signoff/argon_tone.toml` simulates
`cccii` extracted from the same layout. The extraction writes each npn13G2 with `nx` alone, so each
deck of the whole circuit sets the kit's default to `selft=0`, as the schematic has it (below 0.1 K
of self-heating at these currents).

### Extracted against schematic

The lag that wiring capacitance adds in the translinear loop acts as inductance in series with Rx
and moves f0 up. At code 32, tt, 2.5 V and 27 C, from `signoff sim signoff/argon_tone.toml response
--corner tt --samples 0`, run with and without `--schematic` on this layout:

| Core | f0 | Q | Gain at f0 |
|---|---|---|---|
| schematic | 1.2262 MHz | 0.4641 | 0.6686 |
| extracted | 1.2292 MHz | 0.4639 | 0.6690 |

The extracted core lies 0.24% above its schematic. With the loop nets on the east trunks the first
drawing gave 3.0% (1.2479 against 1.2119 MHz), mostly from `level` (87 fF, now 24.0 fF) and the
shift NPN's emitter (70 fF; `shift_foot` now has 14.0 fF). Row x_port_phase holds that lag on the
drawn core.

## Documents

| Document | File |
|---|---|
| Datasheet: ports, conditions, results at each corner, f0 against code, trim, noise and area | `doc/datasheet.rst` |
| Design review: the findings on the plan, the first landing and the drawn core, with their fixes | `doc/design_review.rst` |
| Verilog-A model: its equations, its fit and its agreement with the transistors | `doc/model.rst` |
| Control logic: the RTL, its bench and its flow | `doc/ctrl.rst` |
| Headroom of the conveyor: node voltages and every NPN's VCE at slow_cold and fast_hot | `doc/headroom.rst` |
| Crossings: each block at four corners beyond the specification's | `doc/crossings.rst` |
| Distortion at f0: the analysis of the stretch THD row | `doc/thd.rst` |
| Recorded attempts on rows vref_impedance, npn_vce_least (and f0_code32_spread) and f0_drift_stretch | `doc/attempts/` |
| Design failures, each with its cause and fix | `doc/failures/` |

## Using it

The tools are those of the machine image: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Magic
and KLayout, OpenVAF for the model, Yosys, Icarus Verilog and the OpenROAD flow scripts under
`$FLOW_HOME` for the control logic, Python 3 with NumPy, and `signoff`, the project's sign-off
command, which this project needs and does not contain. Only a run that ends in `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make main` | the part as it is used, at tt: the production trim (trim code, f0 and gain after it), the tone's gain and the supply current, three benches side by side in about a minute |
| `make test` | the model, the Python tests, the layout, `signoff run` on every configuration in `signoff/`, then the open items |
| `make sim BENCH=trim CORNER=slow_cold` | one bench at one corner, without mismatch samples |
| `make layout` | draws the core into `build/layout/cccii.gds` (`make layout-plot` redraws its PNG) |
| `make model` | compiles the Verilog-A model into `build/model/argon_tone.osdi` |
| `make maps` | the model's f0 against every code at each corner and temperature, and the trim over them (`doc/maps.csv`) |
| `make ctrl` | regenerates `ip/ctrl.spice` from `rtl/ctrl.sv` |
| `make crossings` | each block's shortest bench at the crossing corners of `crossings/argon_tone.toml`, outside CI |
| `make plots` | redraws the datasheet curves from the last whole run |

`.ci/run` installs the Python packages and runs `make test`.

## Benches

Every bench drives IN through 100 Ω, loads OUT with 2 pF and 100 kΩ, takes VDD from `{vdd}` and VDDD
from `{vddd}`, and prints its figures under the names of the rows in `signoff/argon_tone.toml`.
The whole circuit has no operating point that ngspice finds reliably from zero (the level shifters,
the VDDD detector and the self-biased references all have more than one state), so every
whole-circuit run starts from a power-up with every node at 0 V. Both supplies ramp from 0 V
together, except in benches `startup` and `vce`, which ramp VDD alone over 10 us with VDDD at its
level from the start (or at 0 V in the run of `startup` without VDDD).
The .ac benches then solve their operating point from the node voltages 30 us after that power-up,
given as nodesets: every net by Newton's method alone at the configuration's reltol of 1e-4, then
with ngspice's gmin and source stepping the analog nets alone (the default solver at ngspice's
default reltol of 1e-3, then KLU at 1e-4) and every net at 1e-3, until one converges. Above about
92 C the kit's npn13G2 card at wcs leaves Newton's method a basin of a few millivolts, so at ss and
95 C some parts find no operating point at all (the note "No operating point of the trimmed part at
ss and 95 C" in `doc/failures/`). A state moves to another trim code by taking each bit's nets from a bit that was set
alike, so the sweep and the trimmed part start from one power-up at code 32; the trimmed part at
95 C starts from the state at 27 C by Newton's method alone, at -40 C from the end of a .dc sweep of
the temperature from 27 C, and powers up there where that finds no operating point. The trim bench
reads the VSD and VCE from the operating point that its .ac keeps (`keepopinfo`), so each attempt
solves it once. A run whose operating point falls back to ngspice's transient op fails. The transients from
power-up use `chgtol=1e-16`, because many nets hold less charge than the default tolerance; a
power-up that still stops with a timestep too small is run once more with VDD ramping over 20 us.
Every whole-circuit deck first sets the kit's default for the npn13G2 to `selft=0` (`alterparam`
and `reset`), as the schematic has it: the extracted core writes its npn13G2 without that parameter.

| Bench | Kind | Figures | Rows |
|---|---|---|---|
| `tone` | deck `bench/tone.sp`, transient with `argontone.post tone` | gain | main_tt, main |
| `trim` | command `argontone.trim_bench`, .ac of the trimmed part at -40, 27 and 95 C; tones in a transient where no operating point converges | f0_code32_hz, f0_error_pct, gain, drift_pct, z_input_vsd, z_cascode_margin, npn_vce_min, span_up_pct, span_down_pct | f0_trimmed, f0_drift, f0_drift_stretch, gain_f0, z_mirror_vsd, z_cascode_margin, npn_vce_least, trim_span_up, trim_span_down, f0_code32_spread and the mismatch rows |
| `sweep` | command `argontone.sweep_bench`, .ac at each of the 64 codes from one power-up | ratio_code0, ratio_code63, step_min_pct, step_max_pct | trim_low, trim_high, trim_monotonic, trim_step |
| `dac` | deck `bench/dac.sp`, the DAC alone, 64 operating points | dnl_max_lsb, inl_max_lsb, i0_code32_ua | dac_dnl, dac_dnl_corners |
| `startup` | deck `bench/startup.sp`, four transients from 0 V | i0_error_pct, i0_off_na | startup, i0_vddd_off |
| `idle` | deck `bench/idle.sp`, transients at codes 32, 63 and 0 | idd_ua, idd_code0_ua | supply_current |
| `vce` | command `argontone.vce_bench`, two transients through three events each, at the corner's temperature and at -40 C | vce_max and one figure for each event | npn_vce, npn_vce_enable_rise, npn_vce_power_down |
| `step` | command `argontone.step_bench`, Tian's probe in each loop, then a step at each loop's own speed | phase_margin_deg, unity_gain_mhz, overshoot_pct | loop_phase_margin, stability |
| `thd` | command `argontone.thd_bench` | thd_pct | thd |
| `response` | command `argontone.response_bench`, .ac at code 32 | f0_mhz, gain_f0, bandwidth_mhz, q | none |
| `headroom` | deck `bench/headroom.sp` | node voltages and VCE of every NPN | none |
| `references` | deck `bench/references.sp`, ptat and vref: start-up, power-down, steps and output impedance | vref_zout_ohm, idac_ua | vref_impedance |
| `vref_dc` | deck `bench/vref_dc.sp`, ptat and vref, a 60 us power-up at 20 ns steps | vref_v | vref_level, vref_level_mismatch_slow_cold |
| `cccii` | deck `bench/cccii.sp` | rx_ratio, alpha, rnode_ohm, z_input_vsd, x_phase_deg, x_reactance_ohm | conveyor_rx; x_port_phase in `signoff/cccii.toml` |
| `buffer` | deck `bench/buffer.sp` | gain, pole_mhz, follower_ua | buffer_gain, buffer_pole, buffer_current |
| `levels` | deck `bench/levels.sp`, ctrl, level shifters and vddd_ok | enh_on_v, enh_vddd_off_v | none |
| `model` | command `argontone.model_bench`, block runs at -40, 27 and 95 C, the fit, then the model and the whole circuit at codes 0, 32 and 63 | f0_error_pct and the fitted parameters | model_f0 |
| `noise` | command `argontone.noise_bench`, .noise of a lone rppd against 4kTR, then of the whole circuit at code 32 | rppd_noise_ratio, noise_f0_nv, noise_band_uv, noise_total_uv | none |
| `ctrl_sim` | command `sh rtl/ctrl_sim.sh`, Icarus on the RTL and its gates, no corners | failures, unknown_outputs | ctrl_bench, ctrl_unknowns |
| `ctrl_flow` | command `python3 flow/ctrl/run_flow.py`, the stock OpenROAD flow, no corners | setup and hold slack at the slow and fast corners, route_violations | ctrl_setup_slow, ctrl_setup_fast, ctrl_hold_slow, ctrl_hold_fast, ctrl_routed |

The Python package `argontone` holds the .ac measurements (f0 at the peak of |H|, the -3 dB band
edges, gain at f0), the production trim (one f0 at code 32, 2.5 V and 27 C in, one code out,
from f0 ∝ sqrt(36 + code)), THD, the output noise over a band and the model's fit. Its tests in
`tests/` run on analytic biquads, known noise densities and made-up block figures, and on inputs in
`tests/cases/`, written by `tests/cases/make_cases.py`.
