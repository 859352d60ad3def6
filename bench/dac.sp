dac: I0 over all 64 codes, one operating point per code
.option method=gear reltol=1e-4

Vsupply vdd 0 {vdd}
Iref vdd iref 0.99u
Vout iout 0 {vdd-1.0}

* bits at VDD levels, set per code below
Venh enh 0 {vdd}
Venhb enhb 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vbb0 bb0 0 {vdd}
Vbb1 bb1 0 {vdd}
Vbb2 bb2 0 {vdd}
Vbb3 bb3 0 {vdd}
Vbb4 bb4 0 {vdd}
Vbb5 bb5 0 {vdd}

Xdut iref iout b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 enh enhb vdd 0 dac

.control
* Every op opens a new plot. Loop vectors made before the first op stay in the const plot
* and survive, and results are kept in word lists.
let code = 0
let rest = 0
let bit = 0
let level = 0
let on = 0
let off = 0
let current = 0
let supply = 0
op
let supply_level = v(vdd)
set high = "$&supply_level"

* code sweep
set iout_list = ( )
set isupply_list = ( )
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let on = level*$high
    let off = (1 - level)*$high
    alter vb{$&bit} dc = $&on
    alter vbb{$&bit} dc = $&off
    let bit = bit + 1
  end
  op
  let current = -i(vout)
  let supply = -i(vsupply)
  set iout_list = ( $iout_list "$&current" )
  set isupply_list = ( $isupply_list "$&supply" )
  if code = 32
    let iref_v = v(iref)
    let unit_mid_v = v(xdut.xfixed_01.mid)
    let tail_v = v(xdut.tail_fixed)
    let dump_v = v(xdut.dump)
    echo "iref_v = $&iref_v"
    echo "unit_mid_v = $&unit_mid_v"
    echo "tail_v = $&tail_v"
    echo "dump_v = $&dump_v"
  end
  destroy all
  let code = code + 1
end

let iout = vector(64)
let isupply = vector(64)
let k = 0
foreach value $iout_list
  let iout[k] = $value
  let k = k + 1
end
let k = 0
foreach value $isupply_list
  let isupply[k] = $value
  let k = k + 1
end

* linearity
let lsb = (iout[63] - iout[0])/63
let step = iout[1,63] - iout[0,62]
let dnl = step/lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let index = vector(64)
let inl = (iout - iout[0] - index*lsb)/lsb
let inl_max_lsb = vecmax(abs(inl))
let i0_code32_ua = iout[32]*1e6
let ratio_code0 = iout[0]/iout[32]
let ratio_code63 = iout[63]/iout[32]
let supply_code0_ua = isupply[0]*1e6
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "i0_code32_ua = $&i0_code32_ua"
echo "ratio_code0 = $&ratio_code0"
echo "ratio_code63 = $&ratio_code63"
echo "supply_code0_ua = $&supply_code0_ua"

* power-down
alter venh dc = 0
alter venhb dc = $high
let code = 0
while code < 6
  alter vb{$&code} dc = 0
  alter vbb{$&code} dc = $high
  let code = code + 1
end
op
let iout_off_na = abs(i(vout))*1e9
echo "iout_off_na = $&iout_off_na"
.endc
.end
