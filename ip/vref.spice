* vref: 1.08 V reference from a VBE plus a PTAT drop, buffered by an OTA around a flipped follower
.subckt vref IPTAT VREF ENH ENHB VDD VSS

* bias from the PTAT input, one 4u/4u PMOS copy is 1 uA
* The two bias mirrors set the core current, and VREF moves 4 mV for each 1% of it. Their devices are
* long and large for matching; the NMOS pair was the largest share of the spread of VREF at 2u/4u.
XNbias_diode IPTAT IPTAT VSS VSS sg13_hv_nmos w=8u l=16u $ 1 uA input, 128 um2 for matching
XNbias_copy bias_p IPTAT VSS VSS sg13_hv_nmos w=8u l=16u $ matches XNbias_diode
XPbias_diode bias_p bias_p VDD VDD sg13_hv_pmos w=8u l=8u $ 1 uA, 64 um2 for matching

* reference core, 2 uA
* VBE + I R_top is flat near 1.05 V, not 1.2 V, because the HBT model's gap energy is 1.056 eV.
* R_top is the same rppd as RP, so the PTAT term is a resistor ratio. Its length sets the temperature slope.
XPcore core_leg bias_p VDD VDD sg13_hv_pmos w=16u l=8u ng=2 $ two diode units
XPcore_cascode core core_cascode core_leg VDD sg13_hv_pmos w=4u l=1u ng=2 $ two units
XRtop core reference_base VSS rppd w=0.5u l=351u b=0 $ 178.5 kOhm, 6.6 times RP, sets the slope
* One emitter: four lower its VBE mismatch by half, but the larger R_top they need weights the PTAT
* current's own spread more, and VREF spread more over mismatch.
XQreference reference_base reference_base VSS VSS npn13G2 Nx=1 selft=0 $ unit emitter

* cascode gate for the core source
XPcascode_bias core_cascode core_cascode VDD VDD sg13_hv_pmos w=0.5u l=5u $ aspect 1/10 for the extra drop
XNcascode_sink core_cascode IPTAT VSS VSS sg13_hv_nmos w=1.1u l=4u $ 0.5 uA from the long diode

* error amplifier, 0.5 uA tail
* The OTA is kept slow so that its output cannot wind up while VREF charges C1 at enable.
XPtail tail bias_p VDD VDD sg13_hv_pmos w=2u l=4u $ half unit
XPplus amp_diode core tail VDD sg13_hv_pmos w=8u l=4u $ weak inversion, 32 um2 for offset
XPminus gate feedback tail VDD sg13_hv_pmos w=8u l=4u $ matches XPplus
XNload_diode amp_diode amp_diode VSS VSS sg13_hv_nmos w=2u l=8u $ low gm/Id for offset
XNload gate amp_diode VSS VSS sg13_hv_nmos w=2u l=8u $ matches XNload_diode
XCcomp gate VSS cap_cmim w=58u l=58u $ 5 pF, slow OTA

* feedback divider, a gain of 1.026 lifts the flat level to 1.08 V
XRfeedback_top VREF feedback VSS rppd w=0.5u l=50u b=0 $ 25.5 kOhm
XRfeedback_bottom feedback VSS VSS rppd w=0.5u l=1900u b=0 $ 965 kOhm, 1.1 uA

* flipped follower, PMOS in its own well, NPN shunt to VSS
* The 17 uA top source sets the shunt gm, and with it VREF's impedance at 10 MHz.
* The 3.6 uA follower current keeps the follower PMOS near weak inversion.
XPtop VREF bias_p VDD VDD sg13_hv_pmos w=66u l=4u ng=4 $ 17.4 uA, short copies of the long diode run 2% high
XPfollower shunt_base gate VREF VREF sg13_hv_pmos w=16u l=0.5u ng=2 $ wide for gm at 3.6 uA
XNfollower_sink shunt_base IPTAT VSS VSS sg13_hv_nmos w=2.2u l=1u $ 3.6 uA, short drain
XQshunt VREF shunt_base VSS VSS npn13G2 Nx=1 selft=0 $ unit emitter, VCE is VREF
* The feedforward capacitor adds a zero below the follower loop's crossover near 450 MHz.
* With 5 fF the loop kept 45 to 48 degrees. 15 fF gave 66 to 69 but 122 Ohm at 10 MHz at slow_cold.
XCfeed shunt_base VREF cap_cmim w=2.6u l=2.6u $ 10 fF

* power-down
XPoff_bias bias_p ENH VDD VDD sg13_hv_pmos w=1u l=0.5u $ switch
XPoff_cascode core_cascode ENH VDD VDD sg13_hv_pmos w=1u l=0.5u $ switch
XNoff_bias IPTAT ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_gate gate ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_shunt shunt_base ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ small, on the fast node
XNoff_vref VREF ENHB VSS VSS sg13_hv_nmos w=2u l=0.5u $ switch

* estimated wire loads
Cw_core core VSS 20f
Cw_feedback feedback VSS 10f
Cw_reference_base reference_base VSS 5f
Cw_gate gate VSS 10f
Cw_shunt_base shunt_base VSS 5f
Cw_vref VREF VSS 20f
Cw_bias_p bias_p VSS 10f
Cw_amp_diode amp_diode VSS 5f
Cw_tail tail VSS 5f
.ends
