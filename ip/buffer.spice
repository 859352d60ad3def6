* buffer: PMOS source follower from X to OUT, biased from VREF over rppd
.subckt buffer IN OUT VREF ENH ENHB VDD VSS

* level shift bias
XPshift_bias shift ENHB VDD VDD sg13_hv_pmos w=0.5u l=20u $ about 1 uA, also the enable switch

* VREF up one PMOS VSG, down one NMOS VGS
* The two gate drops track over process and temperature within 40 mV, so the
* resistor sees about 0.9 V and the bias follows neither VBE nor the PTAT.
XPshift_up VSS VREF shift shift sg13_hv_pmos w=4u l=1u $ own well, same density as the NMOS
XNshift_down reference shift sense VSS sg13_hv_nmos w=4u l=1u $ 1.3 uA
XRsense sense VSS VSS rppd w=0.5u l=1420u b=0 $ 725 kOhm, 28 uA source at slow_cold, follower above 8 uA

* bias mirror, 1:25
XPmirror_diode reference reference VDD VDD sg13_hv_pmos w=2u l=1u $ one unit
XPsource OUT reference VDD VDD sg13_hv_pmos w=50u l=1u ng=10 $ 25 units, VSD 0.5 V at slow_cold

* follower in its own n-well
XPfollower VSS IN OUT OUT sg13_hv_pmos w=200u l=0.5u ng=20 $ weak inversion, pole above 20 MHz

* power-down
XPoff_reference reference ENH VDD VDD sg13_hv_pmos w=1u l=0.5u $ switch
XNoff_shift shift ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_out OUT ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch

* estimated wire loads, OUT with the follower well
Cw_shift shift VSS 10f
Cw_sense sense VSS 10f
Cw_reference reference VSS 15f
Cw_out OUT VSS 60f
.ends buffer
