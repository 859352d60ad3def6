argon_tone tone: whole-circuit transient, 50 mVpp at 1.154 MHz, code 32

* Options
.option method=gear reltol=1e-4

* Supplies and pins
VSUPPLY vdd 0 {vdd}
VLOGIC vddd 0 {vddd}
EEN en 0 vddd 0 1
VSOURCE source 0 dc 0 sin(0 25m 1.154meg)

* IP in its fixture
.param code=32
.include bench/fixture.inc

* Run
.control
set wr_singlescale
save v(in) v(out)
tran 2n 16u
wrdata tone.txt v(in) v(out)
.endc
.end
