* cccii: class-A CCCII+ of npn13G2 devices, X copied to Z by a low-voltage PMOS mirror
.subckt cccii Y X Z IIN ENH ENHB VDD VSS

* I0 mirror, input sunk by the DAC
* Units of 16u/8u would halve this mirror's share of the spread of f0 at code 32 (0.39%), but they
* took the X-port phase at f0 from -0.17 to -0.90 deg at ss and -40 C (cccii alone, schematic).
XPi0_diode IIN IIN VDD VDD sg13_hv_pmos w=8u l=4u $ long for matching, wide so the copies keep 0.15 V of VSD
XPi0_level level IIN VDD VDD sg13_hv_pmos w=8u l=4u $ I0 into the diode stack
XPi0_sink sink_cascode IIN VDD VDD sg13_hv_pmos w=8u l=4u $ I0 into the NMOS reference
XPi0_cascode_base cascode_base IIN VDD VDD sg13_hv_pmos w=4u l=4u $ I0/2 for the cascode base followers, saves supply current

* NMOS sink reference, stacked diodes
* The sinks set the pull-up pair's current and so Rx, and the reference's error reaches every sink.
* A unit sink is 16u/8u, four times the area of 8u/4u at the same W/L: over 40 mismatch seeds of cccii
* alone the sinks' share of the spread of f0 at code 32 fell from 0.75% to 0.37%, and the whole
* spread of cccii from 0.87% to 0.58%.
XNref_cascode sink_cascode sink_cascode sink_gate VSS sg13_hv_nmos w=4u l=1u $ unit cascode
XNref sink_gate sink_gate VSS VSS sg13_hv_nmos w=16u l=8u $ unit sink, long for matching

* translinear loop
* Y follows down one VBE, two diodes lift it to Y + VBE, and the pull-up pair
* drops one VBE to X. The pair runs at 2 I0 over two devices, so X sits at Y.
XQinput input_collector Y bottom VSS npn13G2 Nx=1 selft=0 $ I0
XQlower middle middle bottom VSS npn13G2 Nx=1 selft=0 $ I0
XQupper level level middle VSS npn13G2 Nx=1 selft=0 $ I0
XQpullup_a pullup_collector level X VSS npn13G2 Nx=1 selft=0 $ I0, same density as the stack
XQpullup_b pullup_collector level X VSS npn13G2 Nx=1 selft=0 $ I0, same density as the stack
XNbottom bottom sink_gate VSS VSS sg13_hv_nmos w=32u l=8u ng=2 $ 2 units, no cascode in 0.3 V

* input collector cascode
* The gate is on level, two VBE above the input NPN's emitter, so the NPN keeps 2 VBE less one VGS
* whatever the other nodes do. With the gate on the cascode base the NPN reached 1.49 to 1.72 V
* during the supply ramp with EN high, while VREF was still low and the sinks held its emitter down.
XNinput_cascode VDD level input_collector VSS sg13_hv_nmos w=16u l=1u $ weak inversion, VCE 0.38 V at ss and 95 C

* X bias, 2 I0
XNx_cascode X sink_cascode x_sink VSS sg13_hv_nmos w=8u l=1u ng=2 $ 2 units
XNx x_sink sink_gate VSS VSS sg13_hv_nmos w=32u l=8u ng=2 $ 2 units

* pull-up cascode, base one PMOS VSG above X or above the Z-mirror gate, whichever is lower
* At 2.3 V the pull-up pair and the cascode share what the Z-mirror input leaves above X: 0.90 V
* at ff and -40 C but 0.68 V at ss and 95 C. The follower from X sets the pair's VCE where the room
* is wide; where the mirror input takes more, the follower from its gate takes the base down with
* it, so that the two NPNs split the room. The followers share the I0/2.
* The bodies are on VDD: the body effect grows with VDD and gives the pull-up pair more room
* at 2.7 V without taking it from the cascode at 2.3 V.
XQcascode cascode_collector cascode_base pullup_collector VSS npn13G2 Nx=1 selft=0 $ 2 I0
XPcascode_follower VSS X cascode_base VDD sg13_hv_pmos w=1u l=4u $ long, so the pair keeps 0.25 V at ff and -40 C
XPcascode_limit VSS mirror_gate cascode_base VDD sg13_hv_pmos w=2.5u l=1.5u $ balances the pair at ss and -40 C against the cascode at 95 C

* cascode base floor
* While C2 is still low after enable the floor holds the cascode base near
* VDD - 0.9 V. This keeps both pull-up NPNs under 1.5 V and the input NPN
* out of saturation. It is idle once X is up.
XNcascode_floor VDD ENH cascode_base VSS sg13_hv_nmos w=1u l=2.5u $ weaker lets the cascode pass 1.5 V, stronger the pair, both at fast_hot

* Z mirror, input one PMOS VSG above the mirror gate
* The shift is a PMOS diode in its own well, so the input keeps the difference of two overdrives
* across it. That difference grows with I0 and with heat, from 0.32 V at ff and -40 C to 0.53 V at ss
* and 95 C, and the pull-up pair and its cascode share what is left above X. The wide input lowers the
* hot overdrive, and the short shift, whose threshold falls most at ff and cold, keeps 0.3 V there.
* An NPN shift left only 0.11 V at ff and -40 C, because VBE rises with cold.
* The output cascode's gate is the mirror gate. It is three times the shift's width at three times
* its current, so its source sits at the mirror input's potential: both mirror devices see the same
* VSD, and the cascode keeps the whole room above Z.
XPz_switch mirror_input ENHB cascode_collector VDD sg13_hv_pmos w=12u l=0.5u $ 10 mV drop at ss and 95 C
XPz_input mirror_input mirror_gate VDD VDD sg13_hv_pmos w=6.5u l=2u $ 2 I0 + I0, overdrive 0.37 V at ss and 95 C
XPz_shift mirror_gate mirror_gate mirror_input mirror_input sg13_hv_pmos w=12u l=0.4u $ I0, weak inversion, own well
XQz_shift_cascode mirror_gate mirror_gate shift_foot VSS npn13G2 Nx=1 selft=0 $ I0, keeps the sink's VDS near the others'
XNz_shift_sink shift_foot sink_gate VSS VSS sg13_hv_nmos w=16u l=8u $ 1 unit
XPz_output z_cascode mirror_gate VDD VDD sg13_hv_pmos w=6.5u l=2u $ same as the input
XPz_cascode Z mirror_gate z_cascode z_cascode sg13_hv_pmos w=36u l=0.4u $ 3 I0 at the shift's density, own well

* Z less 2 I0 and the shift current
XNz_cascode Z sink_cascode z_sink VSS sg13_hv_nmos w=12u l=1u ng=3 $ 3 units
XNz z_sink sink_gate VSS VSS sg13_hv_nmos w=48u l=8u ng=3 $ 3 units

* power-down
* The shift foot goes to VDD with the mirror gate, so that the shift NPN
* keeps no VCE while the sinks are off.
* The input collector is shorted to Y rather than pulled to VSS, so that a
* charged Y draws no base current while the block is off.
XPoff_i0 IIN ENH VDD VDD sg13_hv_pmos w=1u l=0.5u $ switch
XPoff_mirror mirror_gate ENH VDD VDD sg13_hv_pmos w=1u l=0.5u $ switch
XPoff_shift_foot shift_foot ENH VDD VDD sg13_hv_pmos w=1u l=0.5u $ switch
XNoff_sink_gate sink_gate ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_sink_cascode sink_cascode ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_level level ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_input input_collector ENHB Y VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_cascode_base cascode_base ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_cascode_collector cascode_collector ENHB VSS VSS sg13_hv_nmos w=3u l=0.5u $ empties the mirror input through the wide switch
XNoff_x X ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_z Z ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
.ends cccii
