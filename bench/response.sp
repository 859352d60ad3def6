argon_tone response: IN to OUT at code 32

* Options
.option method=gear reltol=1e-4

* Supplies and pins
VSUPPLY vdd 0 {vdd}
VLOGIC vddd 0 {vddd}
EEN en 0 vddd 0 1
VSOURCE source 0 dc 0 ac 1

* IP in its fixture
.param code=32
.include bench/fixture.inc

* Sweep
.control
ac dec 200 100k 10meg
let h = v(out)/v(in)
wrdata response.txt h
.endc
.end
