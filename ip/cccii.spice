* cccii: class-A CCCII+ of npn13G2 devices, X copied to Z by a low-voltage PMOS mirror
.subckt cccii Y X Z IIN ENH ENHB VDD VSS

* I0 mirror, input sunk by the DAC
XPi0_diode IIN IIN VDD VDD sg13_hv_pmos w=8u l=4u $ long for matching, wide so the copies keep 0.15 V of VSD
XPi0_level level IIN VDD VDD sg13_hv_pmos w=8u l=4u $ I0 into the diode stack
XPi0_sink sink_cascode IIN VDD VDD sg13_hv_pmos w=8u l=4u $ I0 into the NMOS reference
XPi0_cascode_base cascode_base IIN VDD VDD sg13_hv_pmos w=4u l=4u $ I0/2 for the cascode base followers, saves supply current

* NMOS sink reference, stacked diodes
XNref_cascode sink_cascode sink_cascode sink_gate VSS sg13_hv_nmos w=4u l=1u $ unit cascode
XNref sink_gate sink_gate VSS VSS sg13_hv_nmos w=8u l=4u $ unit sink, long for matching

* translinear loop
* Y follows down one VBE, two diodes lift it to Y + VBE, and the pull-up pair
* drops one VBE to X. The pair runs at 2 I0 over two devices, so X sits at Y.
XQinput input_collector Y bottom VSS npn13G2 Nx=1 selft=0 $ I0
XQlower middle middle bottom VSS npn13G2 Nx=1 selft=0 $ I0
XQupper level level middle VSS npn13G2 Nx=1 selft=0 $ I0
XQpullup_a pullup_collector level X VSS npn13G2 Nx=1 selft=0 $ I0, same density as the stack
XQpullup_b pullup_collector level X VSS npn13G2 Nx=1 selft=0 $ I0, same density as the stack
XNbottom bottom sink_gate VSS VSS sg13_hv_nmos w=16u l=4u ng=2 $ 2 units, no cascode in 0.3 V

* input collector cascode
XNinput_cascode VDD cascode_base input_collector VSS sg13_hv_nmos w=4u l=1u $ VCE about 0.9 V

* X bias, 2 I0
XNx_cascode X sink_cascode x_sink VSS sg13_hv_nmos w=8u l=1u ng=2 $ 2 units
XNx x_sink sink_gate VSS VSS sg13_hv_nmos w=16u l=4u ng=2 $ 2 units

* pull-up cascode, base one PMOS VSG above X or above the Z-mirror gate, whichever is lower
* At 2.3 V the pull-up pair and the cascode share what the Z-mirror input leaves above X: 0.90 V
* at ff and -40 C but 0.46 V at ss and 95 C. The follower from X sets the pair's VCE where the room
* is wide; where the mirror input takes more, the follower from its gate takes the base down with
* it, so that the two NPNs split the room. The followers share the I0/2.
* The bodies are on VDD: the body effect grows with VDD and gives the pull-up pair more room
* at 2.7 V without taking it from the cascode at 2.3 V.
XQcascode cascode_collector cascode_base pullup_collector VSS npn13G2 Nx=1 selft=0 $ 2 I0
XPcascode_follower VSS X cascode_base VDD sg13_hv_pmos w=1u l=4u $ long, so the pair keeps 0.25 V at ff and -40 C
XPcascode_limit VSS mirror_gate cascode_base VDD sg13_hv_pmos w=2u l=1.5u $ cascode keeps 0.21 V at ss and 95 C

* cascode base floor
* While C2 is still low after enable the floor holds the cascode base near
* VDD - 0.9 V. This keeps both pull-up NPNs under 1.5 V and the input NPN
* out of saturation. It is idle once X is up.
XNcascode_floor VDD ENH cascode_base VSS sg13_hv_nmos w=1u l=1.5u $ weaker lets the cascode pass 1.5 V at slow_cold, stronger the pair at fast_hot

* Z mirror, input one PMOS VSG above the mirror gate
* The shift is a wide PMOS diode in its own well, so the input keeps the difference of two
* overdrives across it, 0.33 V at ff and -40 C (0.30 V with 8u). An NPN shift left only 0.11 V there, because
* VBE rises with cold while the PMOS threshold of the ff corner stays low.
* The output cascode gate sits one VBE below the mirror gate, which keeps the output
* device saturated at Z = 1.1 V.
XPz_switch mirror_input ENHB cascode_collector VDD sg13_hv_pmos w=4u l=0.5u $ 10 mV drop
XPz_input mirror_input mirror_gate VDD VDD sg13_hv_pmos w=3u l=2u $ 2 I0 + I0, overdrive 0.3 V above the shift's
XPz_shift mirror_gate mirror_gate mirror_input mirror_input sg13_hv_pmos w=16u l=1u $ I0, weak inversion, own well; wide for the input's VSD
XQz_shift_cascode mirror_gate mirror_gate z_cascode_gate VSS npn13G2 Nx=1 selft=0 $ I0
XNz_shift_sink z_cascode_gate sink_gate VSS VSS sg13_hv_nmos w=8u l=4u $ 1 unit
XPz_output z_cascode mirror_gate VDD VDD sg13_hv_pmos w=3u l=2u $ same as the input
XPz_cascode Z z_cascode_gate z_cascode z_cascode sg13_hv_pmos w=4u l=0.5u $ saturated at slow_cold

* Z less 2 I0 and the shift current
XNz_cascode Z sink_cascode z_sink VSS sg13_hv_nmos w=12u l=1u ng=3 $ 3 units
XNz z_sink sink_gate VSS VSS sg13_hv_nmos w=24u l=4u ng=3 $ 3 units

* power-down
* The PMOS cascode gate goes to VDD, not VSS, because the shift diode from
* the mirror gate would otherwise conduct.
* The input collector is shorted to Y rather than pulled to VSS, so that a
* charged Y draws no base current while the block is off.
XPoff_i0 IIN ENH VDD VDD sg13_hv_pmos w=1u l=0.5u $ switch
XPoff_mirror mirror_gate ENH VDD VDD sg13_hv_pmos w=1u l=0.5u $ switch
XPoff_z_cascode_gate z_cascode_gate ENH VDD VDD sg13_hv_pmos w=1u l=0.5u $ switch
XNoff_sink_gate sink_gate ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_sink_cascode sink_cascode ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_level level ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_input input_collector ENHB Y VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_cascode_base cascode_base ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_cascode_collector cascode_collector ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_x X ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_z Z ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
.ends cccii
