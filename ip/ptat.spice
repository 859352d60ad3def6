* ptat: delta-VBE current reference, IP = VT ln8 / RP, with cascoded PMOS outputs
.subckt ptat IDAC IVREF ENH ENHB VDD VSS

* 1:8 pair, base node driven by a follower from the Q1 leg
XQ1 collector1 base VSS VSS npn13G2 Nx=1 selft=0 $ unit emitter, 2 uA
XQ8a collector8 base emitter8 VSS npn13G2 Nx=1 selft=0 $ eight unit emitters, no m=
XQ8b collector8 base emitter8 VSS npn13G2 Nx=1 selft=0
XQ8c collector8 base emitter8 VSS npn13G2 Nx=1 selft=0
XQ8d collector8 base emitter8 VSS npn13G2 Nx=1 selft=0
XQ8e collector8 base emitter8 VSS npn13G2 Nx=1 selft=0
XQ8f collector8 base emitter8 VSS npn13G2 Nx=1 selft=0
XQ8g collector8 base emitter8 VSS npn13G2 Nx=1 selft=0
XQ8h collector8 base emitter8 VSS npn13G2 Nx=1 selft=0
* RP sets IP = VT ln8 / RP = 2 uA per leg
XRP emitter8 VSS VSS rppd w=1u l=104.5u b=0 $ 26.9 kOhm, IDAC 1.02 uA at tt, f0 at code 32 about 2% above 1.154 MHz

* collector cascodes
* They run at one eighth of the gate diode's current density, so each collector sits about 0.1 V above its base.
XNcascode1 drive ncascode collector1 VSS sg13_hv_nmos w=8u l=1u ng=2 $ wide, low density
XNcascode8 mirror ncascode collector8 VSS sg13_hv_nmos w=8u l=1u ng=2 $ matches XNcascode1

* cascode gate, one VGS above a VBE, about 0.5 uA
* The gate is fed by a fixed long PMOS, not by a mirror copy. With a mirror copy the NMOS cascodes and the mirror
* need each other's current, and the operating point search stalls with the cascodes off and Q1 saturated.
XPcascode_feed ncascode ENHB VDD VDD sg13_hv_pmos w=0.3u l=30u $ 0.3 to 0.7 uA over corners and supply
XNcascode_diode ncascode ncascode cascode_foot VSS sg13_hv_nmos w=1u l=4u $ long, high density
XQcascode cascode_foot cascode_foot VSS VSS npn13G2 Nx=1 selft=0 $ unit emitter

* base follower, 0.5 uA sink for speed over the base currents
XNfollower VDD drive base VSS sg13_hv_nmos w=4u l=1u $ VGS small for headroom at slow_cold
XNbase_sink base sink VSS VSS sg13_hv_nmos w=1u l=4u $ one unit

* PMOS mirror, 2 uA legs, the Q8 leg is the input
* One 2u/4u main device is a 0.5 uA unit. Long devices keep the copies matched.
XPmain8 leg_eight mirror VDD VDD sg13_hv_pmos w=8u l=4u ng=4 $ four units
XPcasc8 mirror pcascode leg_eight VDD sg13_hv_pmos w=4u l=1u ng=4 $ four units
XPmain1 leg_one mirror VDD VDD sg13_hv_pmos w=8u l=4u ng=4 $ four units
XPcasc1 drive pcascode leg_one VDD sg13_hv_pmos w=4u l=1u ng=4 $ four units

* NMOS reference for the sinks, 0.5 uA
XPmain_sink leg_sink mirror VDD VDD sg13_hv_pmos w=2u l=4u $ one unit
XPcasc_sink sink pcascode leg_sink VDD sg13_hv_pmos w=1u l=1u $ one unit
XNsink_diode sink sink VSS VSS sg13_hv_nmos w=1u l=4u $ one unit

* PMOS cascode gate, a long diode for about 0.25 V across the main devices
XPpcascode_diode pcascode pcascode VDD VDD sg13_hv_pmos w=0.5u l=5u $ aspect 1/10 for the extra drop
XNpcascode_sink pcascode sink VSS VSS sg13_hv_nmos w=1u l=4u $ one unit

* outputs, 1 uA each
XPmain_dac leg_dac mirror VDD VDD sg13_hv_pmos w=4u l=4u ng=2 $ two units
XPcasc_dac IDAC pcascode leg_dac VDD sg13_hv_pmos w=2u l=1u ng=2 $ two units
XPmain_vref leg_vref mirror VDD VDD sg13_hv_pmos w=4u l=4u ng=2 $ two units
XPcasc_vref IVREF pcascode leg_vref VDD sg13_hv_pmos w=2u l=1u ng=2 $ two units

* start-up
* Both PMOS gates are pulled down, because the cascode gate bias needs the mirror running.
* The weak pull-up is four long devices in series, so it draws about 0.2 uA once the sense device holds start low.
* The kick devices are long, so the start pulse stays under 1 uA.
XPstart_a start_a ENHB VDD VDD sg13_hv_pmos w=0.3u l=20u
XPstart_b start_b ENHB start_a VDD sg13_hv_pmos w=0.3u l=20u
XPstart_c start_c ENHB start_b VDD sg13_hv_pmos w=0.3u l=20u
XPstart_d start ENHB start_c VDD sg13_hv_pmos w=0.3u l=20u
XNstart_sense start sink VSS VSS sg13_hv_nmos w=2u l=4u $ two units, beats the pull-up
XNstart_kick mirror start VSS VSS sg13_hv_nmos w=0.3u l=20u $ weak
XNstart_kick_cascode pcascode start VSS VSS sg13_hv_nmos w=0.3u l=20u $ weak

* power-down
XPoff_mirror mirror ENH VDD VDD sg13_hv_pmos w=1u l=0.5u $ switch
XPoff_pcascode pcascode ENH VDD VDD sg13_hv_pmos w=1u l=0.5u $ switch
XNoff_drive drive ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_base base ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_ncascode ncascode ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_sink sink ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch
XNoff_start start ENHB VSS VSS sg13_hv_nmos w=1u l=0.5u $ switch

* estimated wire loads
Cw_drive drive VSS 10f
Cw_base base VSS 15f
Cw_mirror mirror VSS 20f
Cw_pcascode pcascode VSS 15f
Cw_ncascode ncascode VSS 10f
Cw_collector1 collector1 VSS 5f
Cw_collector8 collector8 VSS 10f
Cw_emitter8 emitter8 VSS 10f
Cw_sink sink VSS 10f
Cw_start start VSS 5f
.ends
