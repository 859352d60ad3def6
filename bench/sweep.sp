argon_tone sweep: f0 at all 64 codes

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

* Codes 0 to 63
.control
let code = 0
while code < 64
  alterparam code = $&code
  reset
  ac dec 200 100k 10meg
  let h = v(out)/v(in)
  set tag = $&code
  wrdata sweep_{$tag}.txt h
  let code = code + 1
end
.endc
.end
