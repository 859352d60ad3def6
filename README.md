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
I0 = ILSB (36 + code) spans 0.53 to 1.46 times its code-32 value.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| IN | input | | Analog input, AC-coupled through C1; driven through 100 Ω with 20 ns edges |
| OUT | output | | Buffered bandpass output, for 2 pF and 100 kΩ to VSS; pulled to VSS when EN is low |
| TRIM[5:0] | input | VDDD logic | Static trim code |
| EN | input | VDDD logic | Static enable, high is on |
| VDD | supply | 2.3 to 2.7 V | Analog supply |
| VDDD | supply | 1.08 to 1.32 V | Core-logic supply of `ctrl` and the level shifters' inputs |
| VSS | ground | | Ground and substrate |

## Blocks

| Block | File | Function |
|---|---|---|
| ptat | `ip/ptat.spice` | npn13G2 1:8 ΔVBE pair over rppd, NMOS collector cascodes, cascoded PMOS mirrors, start-up leg |
| vref | `ip/vref.spice` | VBE plus PTAT reference at 1.08 V with a low-impedance follower; the return of R1 |
| dac | `ip/dac.spice` | 36 fixed and 63 binary cascoded NMOS unit sources steered to I0 or a dump node |
| cccii | `ip/cccii.spice` | class-A CCCII+ of npn13G2 devices with its I0 mirror and the cascoded Z mirror |
| buffer | `ip/buffer.spice` | PMOS source follower in its own well, biased from VREF over rppd |
| lvlshift | `ip/lvlshift.spice` | 1.2 V to VDD latch with a force-off input |
| vddd_ok | `ip/vddd_ok.spice` | holds every shifter off while VDDD is below about 0.8 V |
| ctrl | `ip/ctrl.spice` | TRIM gated by EN, both polarities, from the kit's 1.2 V standard cells |
| argon_tone | `ip/argon_tone.spice` | top level with C1, C2 (cap_cmim) and R1 (rppd) |

## Results

The figures below come from one whole `signoff run signoff/argon_tone.toml` of the circuits and
benches of this commit, on this machine before its CI run: tt (2.5 V, 27 C), slow_cold (ss, 2.3 V,
-40 C, wcs passives and HBTs) and fast_hot (ff, 2.7 V, 95 C, bcs), with every mismatch sample. It
took 18 minutes on 8 cores and ended in SIGNOFF OPEN: everything that failed is in
`signoff/pending`. `cccii` is extracted from its layout in every bench; the other blocks have no
layout and are simulated from their schematics, so signoff labels the whole-circuit rows "on the
schematic".

| Row | Limit | Result | Status |
|---|---|---|---|
| main_tt, main: gain of the whole-circuit tone at code 32 | 0.50 to 0.75 | 0.642 to 0.662 | met |
| f0_trimmed: f0 after the trim, at 2.3, 2.5 and 2.7 V | ±2% | -0.74% to -0.03% | met |
| f0_drift: -40 to 95 C at the trimmed code | 3% | 1.58% to 2.31% (slow_cold, 2.3 V) | met |
| gain_f0: gain at f0 after the trim, -40 to 95 C | 0.50 to 0.75 | 0.539 to 0.720 | met |
| f0_trimmed_mismatch, f0_drift_mismatch: 10 samples at tt | ±2%, 3% | -0.26% to +0.14%, 1.59% to 2.60% | met |
| f0_trimmed_mismatch_slow_cold, _fast_hot: 8 samples each | ±2% | -0.40% to +0.08%, -0.88% to +0.11% | met |
| z_mirror_vsd: Z-mirror input, trimmed part, -40 to 95 C | 0.30 V | 0.316 to 0.697 V | met |
| trim_low, trim_high: f0 at codes 0 and 63 over code 32 | 0.78, 1.18 | 0.7256, 1.2064 to 1.2071 | met |
| trim_monotonic, trim_step: steps between adjacent codes | 0%, 1.5% | 0.505% to 1.396% | met |
| dac_dnl: 30 mismatch samples at tt | 0.5 LSB | 0.287 LSB | met |
| startup, i0_vddd_off | 1%, 10 nA | 0.019%, 0.0001 nA | met |
| supply_current: codes 32 and 63, tt | 100 uA | 88.4 and 98.4 uA | met |
| npn_vce, npn_vce_enable_rise, npn_vce_power_down | 1.5 V | 1.458, 1.453 (fast_hot), 0.268 V (fast_hot) | met |
| stability: overshoot of each loop after a step | 20% | 16.8% (fast_hot) | met |
| loop_phase_margin | 50 deg | 56.7 to 89.9 deg | met |
| vref_level, vref_impedance | 1.05 to 1.10 V, 100 Ohm | 1.077 to 1.080 V, 108.8 Ohm (slow_cold) | impedance missed after three attempts |
| conveyor_rx | 0.95 to 1.10 | 1.030 to 1.051 | met |
| buffer_pole, buffer_gain, buffer_current | 17 MHz, 0.9, 8 uA | 18.7 MHz, 0.959, 10.4 uA (slow_cold) | met |
| thd, f0_drift_stretch (stretch) | 1%, 1.5% | 4.9% to 5.5%, 2.31% | unmet |

The open items, each with its reason, are listed in `signoff/pending`, which CI prints. The three
attempts on vref_impedance are in `doc/attempts/`. The plots in `doc/plots/` were drawn by `make
plots` from the same run.

## Layout

`cccii`, the conveyor with its I0 mirror and power-down switches, is drawn by `layout/cccii.tcl`, a
Magic script that places the kit's devices (the npn13G2 is the kit's fixed cell) and wires them on
Metal2 to Metal4. `make layout` writes `build/layout/cccii.gds`. The loop NPNs sit in one row in
one orientation between the cascode NPN and the Z-mirror shift NPN, which stand at the row's ends in
place of dummies (an npn13G2 with no current keeps ngspice from the whole circuit's operating point;
see `doc/failures/`). The I0 mirror is common-centroid about its diode with dummies at its ends, the
Z mirror is interdigitated and the NMOS sinks form a 3 x 3 common-centroid array.

![cccii layout](doc/plots/cccii_layout.png)

| Figure | Value |
|---|---|
| Size | 92.3 x 128.8 um |
| Area | 11910 um2 |
| DRC, the kit's KLayout deck | no violation |
| LVS | 38 devices and 8 ports match |
| Extracted wiring | 998.0 fF, capacitance only |
| conveyor_rx, extracted, tt / slow_cold / fast_hot | 1.041 / 1.030 / 1.051 (0.95 to 1.10) |

These come from `signoff run signoff/cccii.toml` (SIGNOFF PASS) on the layout of this commit, which
also plants the layout fault `tests/faults/cccii_mirror_output.patch` and sees LVS catch it. Its
bench keeps the kit's self-heating on the extracted npn13G2. Every row of `signoff/argon_tone.toml`
simulates `cccii` extracted from the same layout. The extraction writes each npn13G2 with `nx`
alone, so each deck of the whole circuit sets the kit's default to `selft=0`, as the schematic has
it (below 0.1 K of self-heating at these currents).

### Extracted against schematic

The wiring capacitance of the drawn core moves the filter. At code 32, tt, 2.5 V and 27 C, from the
code-32 deck of `signoff sim signoff/argon_tone.toml thd --corner tt --samples 0`, run with and
without `--schematic`, and from a copy of the extracted deck with the core's wiring capacitors left
out:

| Core | f0 | Q | Gain at f0 | Trimmed code |
|---|---|---|---|---|
| schematic | 1.2119 MHz | 0.465 | 0.664 | 26 |
| extracted | 1.2479 MHz | 0.438 | 0.673 | 22 |
| extracted, no wiring capacitance | 1.2122 MHz | 0.466 | 0.664 | not run |

Leaving out one net's wiring capacitance at a time, the level node (87 fF, the pull-ups' bases) takes
f0 back to 1.2067 MHz and the Z cascode gate (70 fF) to 1.2191 MHz. The lag they add in the
translinear loop acts as inductance in series with Rx. The trim takes up the shift, and every row
holds on the extracted core; THD at f0 rises from 4.39% to 5.17% at tt (bench thd).

## Documents

| Document | File |
|---|---|
| Design review: the findings on the plan and on the first landing, with their fixes | `doc/design_review.rst` |
| Headroom of the conveyor: node voltages and every NPN's VCE at slow_cold and fast_hot | `doc/headroom.rst` |
| Crossings: each block at four corners beyond the specification's | `doc/crossings.rst` |
| Distortion at f0: the analysis of the stretch THD row | `doc/thd.rst` |
| VREF impedance: the three attempts on row vref_impedance | `doc/attempts/` |
| Design failures, each with its cause and fix | `doc/failures/` |

## Using it

The tools are those of the machine image: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy,
and `signoff`, the project's sign-off command, which this project needs and does not contain. Only a run that
ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything still failing is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make main` | the whole circuit at typical: f0, gain and bandwidth (.ac), the tone's gain (transient) and the supply current |
| `make test` | the Python tests, `signoff run` on every configuration in `signoff/`, then the open items |
| `make sim BENCH=trim CORNER=slow_cold` | one bench at one corner, without mismatch samples |
| `make layout` | draws the core into `build/layout/cccii.gds` (`make layout-plot` redraws its PNG) |
| `make crossings` | each block's shortest bench at the crossing corners of `crossings/argon_tone.toml`, outside CI |
| `make plots` | redraws the datasheet curves from the last whole run |

`.ci/run` installs the Python packages and runs `make test`.

## Benches

Every bench drives IN through 100 Ω, loads OUT with 2 pF and 100 kΩ, takes VDD from `{vdd}` and VDDD
from `{vddd}`, and prints its figures under the names of the rows in `signoff/argon_tone.toml`.
The whole circuit has no operating point that ngspice finds reliably from zero (the level shifters,
the VDDD detector and the self-biased references all have more than one state), so every
whole-circuit run starts from a power-up: both supplies ramp from 0 V with every node at 0 V.
The .ac benches then solve their operating point from the node voltages 30 us after that power-up,
given as nodesets: every net, then the analog nets alone, then all but the logic, first by Newton's
method alone and then with ngspice's gmin and source stepping (KLU, then the default solver), until
one converges. A state moves to another trim code by taking each bit's nets from a bit that was set
alike, so the sweep and the trimmed part start from one power-up at code 32; the trimmed part at
-40 and 95 C starts from the state at 27 C, and powers up there only where that finds no operating
point. A run whose operating point falls back to ngspice's transient op fails. The transients from
power-up use `chgtol=1e-16`, because many nets hold less charge than the default tolerance; a
power-up that still stops with a timestep too small is run once more with VDD ramping over 20 us.
Every whole-circuit deck first sets the kit's default for the npn13G2 to `selft=0` (`alterparam`
and `reset`), as the schematic has it: the extracted core writes its npn13G2 without that parameter.

| Bench | Kind | Figures | Rows |
|---|---|---|---|
| `tone` | deck `bench/tone.sp`, transient with `argontone.post tone` | gain | main_tt, main |
| `trim` | command `argontone.trim_bench` | f0_error_pct, gain, drift_pct, z_input_vsd | f0_trimmed, f0_drift, f0_drift_stretch, gain_f0, z_mirror_vsd and the mismatch rows |
| `sweep` | command `argontone.sweep_bench`, .ac at each of the 64 codes from one power-up | ratio_code0, ratio_code63, step_min_pct, step_max_pct | trim_low, trim_high, trim_monotonic, trim_step |
| `dac` | deck `bench/dac.sp`, the DAC alone, 64 operating points | dnl_max_lsb, inl_max_lsb, i0_code32_ua | dac_dnl |
| `startup` | deck `bench/startup.sp`, four transients from 0 V | i0_error_pct, i0_off_na | startup, i0_vddd_off |
| `idle` | deck `bench/idle.sp`, transients at codes 32 and 63 | idd_ua | supply_current |
| `vce` | command `argontone.vce_bench`, two transients through three events each, at the corner's temperature and at -40 C | vce_max and one figure for each event | npn_vce, npn_vce_enable_rise, npn_vce_power_down |
| `step` | command `argontone.step_bench`, Tian's probe in each loop, then a step at each loop's own speed | phase_margin_deg, unity_gain_mhz, overshoot_pct | loop_phase_margin, stability |
| `thd` | command `argontone.thd_bench` | thd_pct | thd |
| `response` | command `argontone.response_bench`, .ac at code 32 | f0_mhz, gain_f0, bandwidth_mhz, q | none |
| `headroom` | deck `bench/headroom.sp` | node voltages and VCE of every NPN | none |
| `references` | deck `bench/references.sp`, ptat and vref | vref_v, vref_zout_ohm, idac_ua | vref_level, vref_impedance |
| `cccii` | deck `bench/cccii.sp` | rx_ratio, alpha, rnode_ohm, z_input_vsd | conveyor_rx (also in `signoff/cccii.toml`) |
| `buffer` | deck `bench/buffer.sp` | gain, pole_mhz, follower_ua | buffer_gain, buffer_pole, buffer_current |
| `levels` | deck `bench/levels.sp`, ctrl, level shifters and vddd_ok | enh_on_v, enh_vddd_off_v | none |

The Python package `argontone` holds the .ac measurements (f0 at the peak of |H|, the -3 dB band
edges, gain at f0), the production trim (one f0 at code 32, 2.5 V and 27 C in, one code out,
from f0 ∝ sqrt(36 + code)) and THD. Its tests in `tests/` run on analytic biquads and on inputs in
`tests/cases/`, written by `tests/cases/make_cases.py`.
