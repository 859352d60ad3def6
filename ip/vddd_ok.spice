* vddd_ok: VDDD presence detector in the VDD domain
.subckt vddd_ok VDDD OK VDD VSS

* detector, long so that it trips near 0.8 V against the load
Xsense sense VDDD VSS VSS sg13_hv_nmos w=0.3u l=8u

* load, about 50 nA from three long PMOS in series with gates at VSS
Xload1 sense VSS load1 VDD sg13_hv_pmos w=0.3u l=100u
Xload2 load1 VSS load2 VDD sg13_hv_pmos w=0.3u l=100u
Xload3 load2 VSS VDD VDD sg13_hv_pmos w=0.3u l=100u

* hysteresis, shorts the last load device while VDDD is judged absent
Xhold load2 stage1 VDD VDD sg13_hv_pmos w=0.3u l=1u

* The load's gate area holds sense near VSS while VDD ramps, so a MIM capacitor to VDD makes
* sense follow the ramp and keeps OK low with VDDD absent.
Cramp VDD sense cap_cmim w=22u l=22u

* squaring chain, first stage trips low so that a lagging sense still reads high
Xinv1_n stage1 sense VSS VSS sg13_hv_nmos w=1u l=0.45u
Xinv1_p stage1 sense VDD VDD sg13_hv_pmos w=0.3u l=4u
Xinv2_n stage2 stage1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
Xinv2_p stage2 stage1 VDD VDD sg13_hv_pmos w=1u l=0.45u
Xinv3_n OK stage2 VSS VSS sg13_hv_nmos w=1u l=0.45u
Xinv3_p OK stage2 VDD VDD sg13_hv_pmos w=2u l=0.45u

* estimated wire loads
Cw_sense sense VSS 5f
Cw_load load2 VSS 5f
Cw_stage1 stage1 VSS 5f
Cw_stage2 stage2 VSS 5f
.ends vddd_ok
