argon_tone idle: supply current from VDD and VDDD at codes 32 and 63

* Options
.option method=gear reltol=1e-4

* Supplies and pins
VSUPPLY vdd 0 {vdd}
VLOGIC vddd 0 {vddd}
EEN en 0 vddd 0 1
VSOURCE source 0 dc 0

* IP in its fixture
.param code=32
.include bench/fixture.inc

* Codes 32 and 63, averaged over the last 10 us of 40 us
.control
save i(vsupply) i(vlogic)
tran 20n 40u
meas tran idd avg i(vsupply) from=30u to=40u
meas tran iddd avg i(vlogic) from=30u to=40u
let idd_ua = -(idd + iddd) * 1e6
echo "idd_ua = $&idd_ua"
alterparam code = 63
reset
tran 20n 40u
meas tran idd63 avg i(vsupply) from=30u to=40u
meas tran iddd63 avg i(vlogic) from=30u to=40u
let idd_ua = -(idd63 + iddd63) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
