* cccii bench: node resistance, current transfer, offset, supply and NPN VCE
* chgtol of 0.1 fC, as in the whole circuit's transients: with the default the enable transient
* stopped with a timestep too small at ss, 95 C, 2.3 V.
.option method=gear reltol=1e-4 chgtol=1e-16

* conveyor with X and Z tied on C2, as in the filter
Vsupply vdd 0 {vdd}
Venable enh 0 {vdd}
Venable_bar enhb 0 0
Isink iin 0 2.1u
Vy_source y_source 0 1.075
Ry y_source y 6.5k
Xdut y x x iin enh enhb vdd 0 cccii
XC2a x 0 cap_cmim w=70.7u l=70.7u
XC2b x 0 cap_cmim w=70.7u l=70.7u
XC2c x 0 cap_cmim w=70.7u l=70.7u
XC2d x 0 cap_cmim w=70.7u l=70.7u
Iinject 0 x dc 0 ac 1

* current transfer, X driven and Z held
Vsupply_alpha vdd_alpha 0 {vdd}
Isink_alpha iin_alpha 0 2.1u
Ry_alpha y_source y_alpha 6.5k
Xalpha y_alpha x_alpha z_alpha iin_alpha enh enhb vdd_alpha 0 cccii
Vx_alpha x_alpha 0 dc 1.075 ac 1 pulse(1.075 1.075 1 1n 1n 1 2)
Vz_alpha z_alpha 0 dc 1.075

* enable rising with C2 empty, then falling with C2 charged
Vsupply_start vdd_start 0 {vdd}
Venable_start enh_start 0 pwl(0 0 2u 0 2.1u {vdd} 40u {vdd} 40.1u 0)
Venable_bar_start enhb_start 0 pwl(0 {vdd} 2u {vdd} 2.1u 0 40u 0 40.1u {vdd})
Isink_start iin_start 0 pwl(0 0 2u 0 2.1u 2.1u 40u 2.1u 40.1u 0)
Ry_start y_source y_start 6.5k
Xstart y_start x_start x_start iin_start enh_start enhb_start vdd_start 0 cccii
XC2a_start x_start 0 cap_cmim w=70.7u l=70.7u
XC2b_start x_start 0 cap_cmim w=70.7u l=70.7u
XC2c_start x_start 0 cap_cmim w=70.7u l=70.7u
XC2d_start x_start 0 cap_cmim w=70.7u l=70.7u

* simulator temperature for VT
Btemperature temperature 0 v=temper

.control
* operating point, enabled conveyor and powered-down start copy
op
let vt = 1.380649e-23*(v(temperature)+273.15)/1.602176634e-19
set thermal_voltage = $&vt
let x_offset_mv = (v(x)-v(y))*1e3
let vx0 = v(x)
let vx_step = vx0 - 1e-3
set x_op = $&vx0
set x_step = $&vx_step
echo "x_offset_mv = $&x_offset_mv"

let vce_input = v(xdut.input_collector)-v(xdut.bottom)
let vce_lower = v(xdut.middle)-v(xdut.bottom)
let vce_upper = v(xdut.level)-v(xdut.middle)
let vce_pullup = v(xdut.pullup_collector)-v(x)
let vce_cascode = v(xdut.cascode_collector)-v(xdut.pullup_collector)
let vce_shift = v(xdut.mirror_gate)-v(xdut.shift_foot)
let vce_max = max(vce_input, max(vce_lower, max(vce_upper, max(vce_pullup, max(vce_cascode, vce_shift)))))
let vce_min = min(vce_input, min(vce_lower, min(vce_upper, min(vce_pullup, min(vce_cascode, vce_shift)))))
echo "vce_max = $&vce_max"
echo "vce_min = $&vce_min"
echo "vce_pullup = $&vce_pullup"
echo "vce_cascode = $&vce_cascode"
let z_input_vsd = v(vdd)-v(xdut.mirror_input)
echo "z_input_vsd = $&z_input_vsd"

let off_vce_input = abs(v(xstart.input_collector)-v(xstart.bottom))
let off_vce_lower = abs(v(xstart.middle)-v(xstart.bottom))
let off_vce_upper = abs(v(xstart.level)-v(xstart.middle))
let off_vce_pullup = abs(v(xstart.pullup_collector)-v(x_start))
let off_vce_cascode = abs(v(xstart.cascode_collector)-v(xstart.pullup_collector))
let off_vce_shift = abs(v(xstart.mirror_gate)-v(xstart.shift_foot))
let off_vce_max = max(off_vce_input, max(off_vce_lower, max(off_vce_upper, max(off_vce_pullup, max(off_vce_cascode, off_vce_shift)))))
let off_ua = -i(vsupply_start)*1e6
echo "off_vce_max = $&off_vce_max"
echo "off_ua = $&off_ua"

* node resistance at 100 kHz, C2 removed by taking the real part of the admittance
alter vx_alpha dc = $x_op
alter vz_alpha dc = $x_op
ac dec 20 1k 1g
let conductance = real(1/(v(x)-v(y)))
meas ac gnode find conductance at=100k
let rnode_ohm = 1/gnode
let i0 = 2.1e-6
let rx_ratio = rnode_ohm*4*i0/$thermal_voltage
echo "rnode_ohm = $&rnode_ohm"
echo "rx_ratio = $&rx_ratio"

* current transfer, Z over X, at 100 kHz, its phase at f0 and any peaking
let transfer = i(vz_alpha)/i(vx_alpha)
let transfer_real = real(transfer)
let transfer_phase = 180/pi*cph(transfer)
let transfer_mag = mag(transfer)
meas ac transfer_low find transfer_real at=100k
meas ac transfer_f0 find transfer_phase at=1.154meg
meas ac transfer_max max transfer_mag
let alpha = transfer_low
let alpha_phase_deg = transfer_f0
let alpha_peak = transfer_max
echo "alpha = $&alpha"
echo "alpha_phase_deg = $&alpha_phase_deg"
echo "alpha_peak = $&alpha_peak"

* X-port impedance at f0, Z held; its phase is the lag of the loop, which acts as inductance in series with Rx
let x_impedance = (v(x_alpha)-v(y_alpha))/(-i(vx_alpha))
let x_phase = 180/pi*cph(x_impedance)
let x_reactance = imag(x_impedance)
meas ac x_phase_f0 find x_phase at=1.154meg
meas ac x_reactance_f0 find x_reactance at=1.154meg
let x_phase_deg = x_phase_f0
let x_reactance_ohm = x_reactance_f0
echo "x_phase_deg = $&x_phase_deg"
echo "x_reactance_ohm = $&x_reactance_ohm"

* supply current from a transient, the bench I0 included
* EN rising at 2 us with C2 at 0 V, EN falling at 40 us
tran 1n 60u 0 5n
meas tran supply_a avg i(vsupply) from=30u to=40u
let supply_ua = -supply_a*1e6
echo "supply_ua = $&supply_ua"

let t_input = v(xstart.input_collector)-v(xstart.bottom)
let t_lower = v(xstart.middle)-v(xstart.bottom)
let t_upper = v(xstart.level)-v(xstart.middle)
let t_pullup = v(xstart.pullup_collector)-v(x_start)
let t_cascode = v(xstart.cascode_collector)-v(xstart.pullup_collector)
let t_shift = v(xstart.mirror_gate)-v(xstart.shift_foot)
meas tran m_input max t_input
meas tran m_lower max t_lower
meas tran m_upper max t_upper
meas tran m_pullup max t_pullup
meas tran m_cascode max t_cascode
meas tran m_shift max t_shift
let vce_enable_max = max(m_input, max(m_lower, max(m_upper, max(m_pullup, max(m_cascode, m_shift)))))
echo "vce_enable_max = $&vce_enable_max"
meas tran x_settled find v(x_start) at=39u
let x_enable_v = x_settled
echo "x_enable_v = $&x_enable_v"

* Z mirror loop, 1 mV step down on the driven X
alter @vx_alpha[pulse] = [ $x_op $x_step 300n 1n 1n 1 2 ]
tran 0.2n 1u
meas tran z_before find i(vz_alpha) at=290n
meas tran z_after find i(vz_alpha) at=990n
meas tran z_peak max i(vz_alpha) from=300n to=990n
let z_overshoot_pct = 100*(z_peak-z_after)/(z_after-z_before)
echo "z_overshoot_pct = $&z_overshoot_pct"
.endc
.end
