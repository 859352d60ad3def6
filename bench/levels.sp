levels: trim gating, level shifters and VDDD detector
.option method=gear reltol=1e-4

* VDD ramps with VDDD absent, VDDD arrives at 30 us and is removed at 120 us with EN high
Vsupply vdd 0 pwl(0 0 1u 0 11u {vdd})
Vdigital vddd 0 pwl(0 0 30u 0 31u {vddd} 120u {vddd} 121u 0)

* pins through 1 kOhm with 10 ns edges
Ven en_pin 0 pwl(0 {vddd} 60u {vddd} 60.01u 0 90u 0 90.01u {vddd})
Vtrim0 trim0_pin 0 pwl(0 {vddd} 50u {vddd} 50.01u 0 100u 0 100.01u {vddd})
Vtrim1 trim1_pin 0 {vddd}
Vtrim2 trim2_pin 0 0
Vtrim3 trim3_pin 0 0
Vtrim4 trim4_pin 0 0
Vtrim5 trim5_pin 0 {vddd}
Ren en_pin en 1k
Rtrim0 trim0_pin trim0 1k
Rtrim1 trim1_pin trim1 1k
Rtrim2 trim2_pin trim2 1k
Rtrim3 trim3_pin trim3 1k
Rtrim4 trim4_pin trim4 1k
Rtrim5 trim5_pin trim5 1k

Xctrl trim0 trim1 trim2 trim3 trim4 trim5 en b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 eno enob vddd 0 ctrl
Xok vddd ok vdd 0 vddd_ok
Xshift_en eno enob ok enh enhb vdd 0 lvlshift
Xshift0 b0 bb0 ok bh0 bhb0 vdd 0 lvlshift
Xshift1 b1 bb1 ok bh1 bhb1 vdd 0 lvlshift
Xshift2 b2 bb2 ok bh2 bhb2 vdd 0 lvlshift
Xshift3 b3 bb3 ok bh3 bhb3 vdd 0 lvlshift
Xshift4 b4 bb4 ok bh4 bhb4 vdd 0 lvlshift
Xshift5 b5 bb5 ok bh5 bhb5 vdd 0 lvlshift

* estimated gate and wire loads of the analog blocks
Cenh enh 0 200f
Cenhb enhb 0 200f
Cbh0 bh0 0 20f
Cbhb0 bhb0 0 20f
Cbh1 bh1 0 20f
Cbhb1 bhb1 0 20f
Cbh2 bh2 0 20f
Cbhb2 bhb2 0 20f
Cbh3 bh3 0 20f
Cbhb3 bhb3 0 20f
Cbh4 bh4 0 20f
Cbhb4 bhb4 0 20f
Cbh5 bh5 0 20f
Cbhb5 bhb5 0 20f

.control
save v(vddd) v(enh) v(enhb) v(bh0) v(bhb0) v(bh5) v(ok) v(en) v(trim0) v(vdd) i(vsupply) i(vdigital)
tran 10n 200u

* VDD ramp with VDDD absent
meas tran enh_ramp_max_v max v(enh) from=0 to=29u
meas tran bit_ramp_max_v max v(bh0) from=0 to=29u
meas tran ok_ramp_max_v max v(ok) from=0 to=29u

* enable and bit follow their pins
meas tran enh_on_v find v(enh) at=45u
meas tran enhb_on_v find v(enhb) at=45u
meas tran bit_on_v find v(bh0) at=45u
meas tran bit_off_v find v(bh0) at=58u
meas tran enh_off_v find v(enh) at=85u
meas tran enhb_off_v find v(enhb) at=85u
meas tran bit_gated_v find v(bh5) at=85u
meas tran vddd_level find v(vddd) at=45u
meas tran vdd_level find v(vdd) at=45u
let vddd_half = 0.5*vddd_level
let vdd_half = 0.5*vdd_level
meas tran t_en when v(en)=$&vddd_half rise=1
meas tran t_enh when v(enh)=$&vdd_half rise=2
meas tran t_trim when v(trim0)=$&vddd_half fall=1
meas tran t_bit when v(bh0)=$&vdd_half fall=1
let enh_delay_ns = (t_enh - t_en)*1e9
let bit_delay_ns = (t_bit - t_trim)*1e9
echo "enh_delay_ns = $&enh_delay_ns"
echo "bit_delay_ns = $&bit_delay_ns"

* VDDD removed with EN high
meas tran enh_vddd_off_v find v(enh) at=150u
meas tran bit_vddd_off_v find v(bh0) at=150u
meas tran t_vddd_off when v(vddd)=$&vddd_half fall=1
meas tran t_enh_off when v(enh)=$&vdd_half fall=2
let enh_vddd_off_delay_us = (t_enh_off - t_vddd_off)*1e6
echo "enh_vddd_off_delay_us = $&enh_vddd_off_delay_us"

* static supply current with EN high
meas tran ivdd_avg avg i(vsupply) from=110u to=119u
meas tran ivddd_avg avg i(vdigital) from=110u to=119u
let supply_na = -(ivdd_avg + ivddd_avg)*1e9
let supply_vdd_na = -ivdd_avg*1e9
let supply_vddd_na = -ivddd_avg*1e9
echo "supply_na = $&supply_na"
echo "supply_vdd_na = $&supply_vdd_na"
echo "supply_vddd_na = $&supply_vddd_na"
meas tran ivdd_off avg i(vsupply) from=180u to=200u
let supply_vddd_off_na = -ivdd_off*1e9
echo "supply_vddd_off_na = $&supply_vddd_off_na"
.endc
.end
