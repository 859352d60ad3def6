argon_tone headroom: DC node voltages of the conveyor stack and the VCE of every NPN

* Options
.option method=gear reltol=1e-4

* Supplies and pins; power-up from 0 V in 5 us, every node starting at 0 V
VSUPPLY vdd 0 pwl(0 0 5u {vdd})
VLOGIC vddd 0 pwl(0 0 5u {vddd})
EEN en 0 vddd 0 1
VSOURCE source 0 dc 0

* IP in its fixture
.param code=32
.include bench/fixture.inc

.control
* Self-heating off in every npn13G2, as in the schematic; the extracted core's carry the kit's default
alterparam npn13G2 selft=0
reset

* Values 40 us after power-up. The 8x PTAT devices share nodes and so does the pull-up pair, so one of each is listed.
tran 5n 40u 39.9u 5n uic
let last = length(time) - 1
let v_vdd = v(vdd)[last]
echo "v_vdd = $&v_vdd"
let v_y = v(xdut.y)[last]
echo "v_y = $&v_y"
let v_x = v(xdut.x)[last]
echo "v_x = $&v_x"
let v_vref = v(xdut.vref)[last]
echo "v_vref = $&v_vref"
let v_out = v(out)[last]
echo "v_out = $&v_out"
let v_i0 = v(xdut.i0)[last]
echo "v_i0 = $&v_i0"
let v_bottom = v(xdut.xcore.bottom)[last]
echo "v_bottom = $&v_bottom"
let v_middle = v(xdut.xcore.middle)[last]
echo "v_middle = $&v_middle"
let v_level = v(xdut.xcore.level)[last]
echo "v_level = $&v_level"
let v_input_collector = v(xdut.xcore.input_collector)[last]
echo "v_input_collector = $&v_input_collector"
let v_pullup_collector = v(xdut.xcore.pullup_collector)[last]
echo "v_pullup_collector = $&v_pullup_collector"
let v_cascode_base = v(xdut.xcore.cascode_base)[last]
echo "v_cascode_base = $&v_cascode_base"
let v_cascode_collector = v(xdut.xcore.cascode_collector)[last]
echo "v_cascode_collector = $&v_cascode_collector"
let v_mirror_input = v(xdut.xcore.mirror_input)[last]
echo "v_mirror_input = $&v_mirror_input"
let v_mirror_gate = v(xdut.xcore.mirror_gate)[last]
echo "v_mirror_gate = $&v_mirror_gate"
let v_z_cascode = v(xdut.xcore.z_cascode)[last]
echo "v_z_cascode = $&v_z_cascode"
let v_shift_foot = v(xdut.xcore.shift_foot)[last]
echo "v_shift_foot = $&v_shift_foot"
let v_sink_gate = v(xdut.xcore.sink_gate)[last]
echo "v_sink_gate = $&v_sink_gate"
let v_sink_cascode = v(xdut.xcore.sink_cascode)[last]
echo "v_sink_cascode = $&v_sink_cascode"
let vce_ptat_small = v(xdut.xptat.collector_small)[last]
echo "vce_ptat_small = $&vce_ptat_small"
let vce_ptat_large = v(xdut.xptat.collector_large)[last] - v(xdut.xptat.emitter_large)[last]
echo "vce_ptat_large = $&vce_ptat_large"
let vce_ptat_qcascode = v(xdut.xptat.cascode_foot)[last]
echo "vce_ptat_qcascode = $&vce_ptat_qcascode"
let vce_vref_qreference = v(xdut.xvref.reference_base)[last]
echo "vce_vref_qreference = $&vce_vref_qreference"
let vce_vref_qshunt = v(xdut.vref)[last]
echo "vce_vref_qshunt = $&vce_vref_qshunt"
let vce_cccii_qinput = v(xdut.xcore.input_collector)[last] - v(xdut.xcore.bottom)[last]
echo "vce_cccii_qinput = $&vce_cccii_qinput"
let vce_cccii_qlower = v(xdut.xcore.middle)[last] - v(xdut.xcore.bottom)[last]
echo "vce_cccii_qlower = $&vce_cccii_qlower"
let vce_cccii_qupper = v(xdut.xcore.level)[last] - v(xdut.xcore.middle)[last]
echo "vce_cccii_qupper = $&vce_cccii_qupper"
let vce_cccii_qpullup = v(xdut.xcore.pullup_collector)[last] - v(xdut.x)[last]
echo "vce_cccii_qpullup = $&vce_cccii_qpullup"
let vce_cccii_qcascode = v(xdut.xcore.cascode_collector)[last] - v(xdut.xcore.pullup_collector)[last]
echo "vce_cccii_qcascode = $&vce_cccii_qcascode"
let vsd_cccii_z_input = v(vdd)[last] - v(xdut.xcore.mirror_input)[last]
echo "vsd_cccii_z_input = $&vsd_cccii_z_input"
let vce_cccii_qz_shift_cascode = v(xdut.xcore.mirror_gate)[last] - v(xdut.xcore.shift_foot)[last]
echo "vce_cccii_qz_shift_cascode = $&vce_cccii_qz_shift_cascode"
.endc
.end
