* buffer bench: gain, output pole, follower and supply current
.option method=gear reltol=1e-4

Vsupply vdd 0 {vdd}
Venable enh 0 {vdd}
Venable_bar enhb 0 0
Vreference vref 0 1.075
Vinput in 0 dc 1.075 ac 1

Xdut in out vref enh enhb vdd 0 buffer

* output pin load
Cload out 0 2p
Rload out 0 100k

* powered-down copy
Vsupply_off vdd_off 0 {vdd}
Xoff in out_off vref 0 vdd_off vdd_off 0 buffer
Cload_off out_off 0 2p
Rload_off out_off 0 100k

.control
save v(out) i(Vsupply) v(out_off) i(Vsupply_off) @n.xdut.xpfollower.nsg13_hv_pmos[ids] @n.xdut.xpsource.nsg13_hv_pmos[ids]

* operating point
op
let follower_ua = abs(@n.xdut.xpfollower.nsg13_hv_pmos[ids])*1e6
let source_ua = abs(@n.xdut.xpsource.nsg13_hv_pmos[ids])*1e6
let out_v = v(out)
echo "follower_ua = $&follower_ua"
echo "source_ua = $&source_ua"
echo "out_v = $&out_v"
let off_ua = -i(Vsupply_off)*1e6
let off_out_v = v(out_off)
echo "off_ua = $&off_ua"
echo "off_out_v = $&off_out_v"

* gain at 100 kHz and the -3 dB frequency
ac dec 40 10k 1g
meas ac gain_db find vdb(out) at=100k
let gain = 10^(gain_db/20)
let target = gain_db - 3
meas ac pole_hz when vdb(out)=$&target
let pole_mhz = pole_hz/1e6
echo "gain = $&gain"
echo "pole_mhz = $&pole_mhz"

* supply current from a transient, since a failed operating point is silent
tran 10n 20u
meas tran supply_a avg i(Vsupply) from=15u to=20u
let supply_ua = -supply_a*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
