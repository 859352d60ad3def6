argon_tone step: small steps into the PTAT loop, the VREF loop and the conveyor's X node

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

* Steps: 100 nA into the PTAT follower's gate at 50 us, 10 nA into the VREF core at 70 us,
* 0.2 uA into X at 85 us
ISTEPPTAT 0 xdut.xptat.drive pwl(0 0 50u 0 50.02u 100n)
ISTEPVREF 0 xdut.xvref.core pwl(0 0 70u 0 70.02u 10n)
ISTEPX 0 xdut.x pwl(0 0 85u 0 85.02u 0.2u)

* Run
.control
set wr_singlescale
save @q.xdut.xptat.xq1.qnpn13g2[ic] v(xdut.vref) v(xdut.x)
tran 5n 100u 40u 5n uic
let ptat = @q.xdut.xptat.xq1.qnpn13g2[ic]
wrdata step.txt ptat v(xdut.vref) v(xdut.x)
.endc
.end
