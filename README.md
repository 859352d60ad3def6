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

## Using it

The tools are those of the machine image: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy,
and `signoff`, the project's sign-off command, which this project needs and does not contain. Only a run that
ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything still failing is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make main` | the whole circuit at typical: f0, gain and bandwidth (.ac), the tone's gain (transient) and the supply current |
| `make test` | the Python tests, `signoff run` on every configuration in `signoff/`, then the open items |
| `make sim BENCH=trim CORNER=slow_cold` | one bench at one corner |

`.ci/run` installs the Python packages and runs `make test`.

## Benches

Every bench drives IN through 100 Ω, loads OUT with 2 pF and 100 kΩ, takes VDD from `{vdd}` and VDDD
from `{vddd}`, and prints its figures under the names of the rows in `signoff/argon_tone.toml`.
The whole circuit has no operating point that ngspice finds reliably from zero (the level shifters,
the VDDD detector and the self-biased references all have more than one state), so every
whole-circuit run starts from a power-up: both supplies ramp from 0 V with every node at 0 V.
The .ac benches then solve their operating point from the node voltages 30 us after that power-up,
at the same supply and temperature, leaving the trim bits' logic to the solver. A run whose
operating point falls back to ngspice's transient op fails.

| Bench | Kind | Figures | Rows |
|---|---|---|---|
| `tone` | deck `bench/tone.sp`, transient with `argontone.post tone` | gain | main_tt, main |
| `trim` | command `argontone.trim_bench` | f0_error_pct, gain, drift_pct | f0_trimmed, f0_drift, f0_drift_stretch, gain_f0 and the mismatch rows |
| `sweep` | command `argontone.sweep_bench`, .ac at all 64 codes | ratio_code0, ratio_code63, step_min_pct, step_max_pct | trim_low, trim_high, trim_monotonic, trim_step |
| `dac` | deck `bench/dac.sp`, the DAC alone, 64 operating points | dnl_max_lsb, inl_max_lsb, i0_code32_ua | dac_dnl |
| `startup` | deck `bench/startup.sp`, four transients | i0_error_pct, i0_off_na | startup, i0_vddd_off |
| `idle` | deck `bench/idle.sp`, transients at codes 32 and 63 | idd_ua | supply_current |
| `vce` | command `argontone.vce_bench`, six transients | vce_max and one figure for each event | npn_vce, npn_vce_enable_rise, npn_vce_power_down |
| `step` | deck `bench/step.sp` with `argontone.post step` | overshoot_pct of the PTAT loop, the VREF loop and X | stability |
| `thd` | command `argontone.thd_bench` | thd_pct | thd |
| `response` | command `argontone.response_bench`, .ac at code 32 | f0_mhz, gain_f0, bandwidth_mhz, q | none |
| `headroom` | deck `bench/headroom.sp` | node voltages and VCE of every NPN | none |
| `references` | deck `bench/references.sp`, ptat and vref | vref_v, vref_zout_ohm, idac_ua | vref_level, vref_impedance |
| `cccii` | deck `bench/cccii.sp` | rx_ratio, alpha, rnode_ohm | conveyor_rx |
| `buffer` | deck `bench/buffer.sp` | gain, pole_mhz, follower_ua | buffer_gain, buffer_pole, buffer_current |
| `levels` | deck `bench/levels.sp`, ctrl, level shifters and vddd_ok | enh_on_v, enh_vddd_off_v | none |

The Python package `argontone` holds the .ac measurements (f0 at the peak of |H|, the -3 dB band
edges, gain at f0), the production trim (one f0 at code 32, 2.5 V and 27 C in, one code out,
from f0 ∝ sqrt(36 + code)) and THD. Its tests in `tests/` run on analytic biquads and on inputs in
`tests/cases/`, written by `tests/cases/make_cases.py`.
