argon_tone tone: whole-circuit transient, 50 mVpp at 1.154 MHz, code 32

* Options
* chgtol of 0.1 fC, as in every power-up: with the default ngspice stopped with a timestep too
* small at slow_cold when the part enabled.
.option method=gear reltol=1e-4 chgtol=1e-16

* Supplies and pins; power-up from 0 V in 5 us, every node starting at 0 V
VSUPPLY vdd 0 pwl(0 0 5u {vdd})
VLOGIC vddd 0 pwl(0 0 5u {vddd})
EEN en 0 vddd 0 1
VSOURCE source 0 dc 0 sin(0 25m 1.154meg)

* IP in its fixture
.param code=32
.include bench/fixture.inc

.control
* Self-heating off in every npn13G2, as in the schematic; the extracted core's carry the kit's default
alterparam npn13G2 selft=0
reset

* Run
set wr_singlescale
save v(in) v(out)
tran 2n 40u 30u 5n uic
wrdata tone.txt v(in) v(out)
.endc
.end
