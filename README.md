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
