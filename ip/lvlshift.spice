* lvlshift: static 1.2 V to VDD level shifter with a VDDD-absent reset
.subckt lvlshift D DB OK Q QB VDD VSS

* reset polarity
Xok_n okb OK VSS VSS sg13_hv_nmos w=0.5u l=0.45u
Xok_p okb OK VDD VDD sg13_hv_pmos w=0.5u l=0.45u

* input pair, wide because VDDD can be 1.08 V against an HV threshold near 0.87 V
Xin_d set D cut VSS sg13_hv_nmos w=4u l=0.45u ng=2
Xcut cut OK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
Xin_db reset DB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2

* reset holds the latch at Q low while OK is low
Xforce reset okb VSS VSS sg13_hv_nmos w=1u l=0.45u

* cross-coupled loads, long so the input pair wins at slow_cold
Xload_set set reset VDD VDD sg13_hv_pmos w=0.3u l=3u
Xload_reset reset set VDD VDD sg13_hv_pmos w=0.3u l=3u

* outputs
Xq_n Q set VSS VSS sg13_hv_nmos w=1u l=0.45u
Xq_p Q set VDD VDD sg13_hv_pmos w=2u l=0.45u
Xqb_n QB reset VSS VSS sg13_hv_nmos w=1u l=0.45u
Xqb_p QB reset VDD VDD sg13_hv_pmos w=2u l=0.45u

* estimated wire loads
Cw_set set VSS 5f
Cw_reset reset VSS 5f
Cw_cut cut VSS 5f
Cw_okb okb VSS 5f
.ends lvlshift
