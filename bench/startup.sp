argon_tone startup: I0 after a 10 us supply ramp, after EN rises, and with VDDD absent

* Options
* Many nets hold a few fF at under a volt, less charge than the default chgtol of 10 fC, so their
* truncation error went unchecked and ngspice stopped with a timestep too small when EN rose at
* fast_hot. chgtol of 0.1 fC takes them into account.
* Every event is microseconds long, so the largest step is 100 ns and the PWL corners and the
* truncation error set the short steps.
.option method=gear reltol=1e-4 chgtol=1e-16

* Events; VDD always ramps from 0 V in 10 us with every node starting at 0 V
* 1: EN high from the start. 2: EN rises at 40 us on the settled supply.
* 3: VDDD held at 0. 4: VDDD falls at 40 us with EN high.
.param logic_start=1 logic_end=1 enable_start=1

* Supplies and pins
VSUPPLY vdd 0 pwl(0 0 10u {vdd})
VLOGIC vddd 0 pwl(0 {vddd*logic_start} 40u {vddd*logic_start} 41u {vddd*logic_end})
VENABLE enable 0 pwl(0 {enable_start} 40u {enable_start} 40.02u 1)
BEN en 0 v=v(vddd)*v(enable)
VSOURCE source 0 dc 0

* IP in its fixture
.param code=32
.include bench/fixture.inc

* I0 is read as the collector current of the conveyor's level diode, a copy of I0.
* Saves are given again after each reset, which clears them.
.control
* Self-heating off in every npn13G2, as in the schematic; the extracted core's carry the kit's default
alterparam npn13G2 selft=0
reset
let i0_scale = 1e9

* Supply ramp
save v(vdd) @q.xdut.xcore.xqupper.qnpn13g2[ic]
tran 100n 80u 0 100n uic
let i0_ramp_now = @q.xdut.xcore.xqupper.qnpn13g2[ic]
meas tran vdd_final find v(vdd) at=80u
let ramp_check = 10e-6*2.3/vdd_final + 20e-6
meas tran i0_ramp find i0_ramp_now at=$&ramp_check
meas tran i0_ramp_final avg i0_ramp_now from=70u to=80u
let i0_error_pct = 100*abs(i0_ramp/i0_ramp_final - 1)
let i0_final_ua = i0_ramp_final*1e6
echo "i0_error_pct = $&i0_error_pct"
echo "i0_final_ua = $&i0_final_ua"

* EN rising
alterparam enable_start=0
reset
save v(vdd) @q.xdut.xcore.xqupper.qnpn13g2[ic]
tran 100n 100u 0 100n uic
let i0_enable_now = @q.xdut.xcore.xqupper.qnpn13g2[ic]
meas tran i0_enable find i0_enable_now at=60u
meas tran i0_enable_final avg i0_enable_now from=90u to=100u
let i0_error_pct = 100*abs(i0_enable/i0_enable_final - 1)
echo "i0_error_pct = $&i0_error_pct"

* Supply ramp without VDDD
alterparam enable_start=1
alterparam logic_start=0
alterparam logic_end=0
reset
save v(vdd) @q.xdut.xcore.xqupper.qnpn13g2[ic]
tran 100n 60u 0 100n uic
let i0_absent_now = @q.xdut.xcore.xqupper.qnpn13g2[ic]
let i0_absent_size = abs(i0_absent_now)
meas tran i0_absent_max max i0_absent_size from=0 to=60u
let i0_off_na = i0_absent_max*i0_scale
echo "i0_off_na = $&i0_off_na"

* VDDD removed with EN high
alterparam logic_start=1
reset
save v(vdd) @q.xdut.xcore.xqupper.qnpn13g2[ic]
tran 100n 80u 0 100n uic
let i0_removed_now = @q.xdut.xcore.xqupper.qnpn13g2[ic]
let i0_removed_size = abs(i0_removed_now)
meas tran i0_removed_max max i0_removed_size from=60u to=80u
let i0_off_na = i0_removed_max*i0_scale
echo "i0_off_na = $&i0_off_na"
.endc
.end
