argon_tone idle: supply current from VDD and VDDD at codes 0, 32 and 63

* Options
* The events are a 5 us power-up, so the largest step is 100 ns; chgtol of 0.1 fC, as in the other
* power-up transients, keeps the small nets' charge in the truncation error.
.option method=gear reltol=1e-4 chgtol=1e-16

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

* Code 32, averaged over 30 to 40 us
save i(vsupply) i(vlogic)
tran 10n 40u 0 100n uic
meas tran idd avg i(vsupply) from=30u to=40u
meas tran iddd avg i(vlogic) from=30u to=40u
let idd_ua = -(idd + iddd) * 1e6
echo "idd_ua = $&idd_ua"

* Code 63
alterparam code = 63
reset
save i(vsupply) i(vlogic)
tran 10n 40u 0 100n uic
meas tran idd63 avg i(vsupply) from=30u to=40u
meas tran iddd63 avg i(vlogic) from=30u to=40u
let idd_ua = -(idd63 + iddd63) * 1e6
echo "idd_ua = $&idd_ua"

* Code 0, for the datasheet
alterparam code = 0
reset
save i(vsupply) i(vlogic)
tran 10n 40u 0 100n uic
meas tran idd0 avg i(vsupply) from=30u to=40u
meas tran iddd0 avg i(vlogic) from=30u to=40u
let idd_code0_ua = -(idd0 + iddd0) * 1e6
echo "idd_code0_ua = $&idd_code0_ua"
.endc
.end
