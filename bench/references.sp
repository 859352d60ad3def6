ptat and vref: start-up, power-down, steps and output impedance

* supplies: 10 us ramp, EN high from the start, off at 100 us, on again at 150 us
Vsupply vdd 0 pwl(0 0 10u {vdd})
Venh enh 0 pwl(0 0 10u {vdd} 100u {vdd} 100.02u 0 150u 0 150.02u {vdd})
Venhb enhb 0 pwl(0 0 100u 0 100.02u {vdd} 150u {vdd} 150.02u 0)

* blocks as they connect in the IP
Xptat idac iptat enh enhb vdd 0 ptat
Xvref iptat vref enh enhb vdd 0 vref

* DAC reference input held at 0.9 V
Vdac idac 0 0.9

* R1, and C1 to an input held at 1.075 V through 100 Ohm
Rload vref y 6.5k
Cinput y in 30p
Rsource in load 100
Vload load 0 1.075

* small steps: 100 nA into the PTAT loop, 2 uA drawn from VREF, 10 nA into the VREF core node
Iptat_step 0 xptat.drive pwl(0 0 250u 0 250.02u 100n)
Ivref_load vref 0 pwl(0 0 290u 0 290.001u 2u)
Ivref_core 0 xvref.core pwl(0 0 325u 0 325.02u 10n)

* test currents for the output impedance, f0 from 358 us, 10 MHz from 35 us in a second short run
.param high_start=1
Iprobe_high 0 vref sin(0 2u 10meg {high_start})
Iprobe_f0 0 vref sin(0 2u 1.154meg 358u)

.option method=gear reltol=1e-4
.control
save vdd idac vref vsupply#branch vdac#branch xptat.collector_small xptat.collector_large xptat.emitter_large xvref.core
tran 5n 369u 0 5n uic
let idac_now = i(vdac)*1e6
let supply_now = -i(vsupply)*1e6

* operating point
meas tran idac_ua find idac_now at=95u
meas tran vref_v find v(vref) at=95u
meas tran supply_ua avg supply_now from=90u to=95u
meas tran vdd_final find v(vdd) at=95u

* start-up on the supply ramp
let t_ramp = 10u*2.3/vdd_final
if t_ramp > 10u
  let t_ramp = 10u
end
let t_check = t_ramp + 20u
meas tran idac_ramp find idac_now at=t_check
let startup_ramp_error_pct = 100*abs(idac_ramp - idac_ua)/idac_ua
echo "startup_ramp_error_pct = $&startup_ramp_error_pct"

* power-down
meas tran idac_off find idac_now at=140u
let idac_off_na = idac_off*1e3
echo "idac_off_na = $&idac_off_na"
meas tran vref_off_v find v(vref) at=140u
meas tran supply_off_ua avg supply_now from=135u to=140u

* start-up on EN
meas tran idac_en find idac_now at=170u
meas tran idac_settled find idac_now at=245u
let startup_en_error_pct = 100*abs(idac_en - idac_settled)/idac_settled
echo "startup_en_error_pct = $&startup_en_error_pct"

* PTAT loop step
meas tran ptat_before avg idac_now from=245u to=250u
meas tran ptat_after avg idac_now from=280u to=285u
meas tran ptat_max max idac_now from=250u to=285u
meas tran ptat_min min idac_now from=250u to=285u
if ptat_after > ptat_before
  let ptat_overshoot_pct = 100*(ptat_max - ptat_after)/(ptat_after - ptat_before)
else
  let ptat_overshoot_pct = 100*(ptat_after - ptat_min)/(ptat_before - ptat_after)
end
echo "ptat_overshoot_pct = $&ptat_overshoot_pct"

* VREF load step: the overshoot is the swing past the settled level over the first dip
meas tran vref_before avg v(vref) from=285u to=290u
meas tran vref_dip min v(vref) from=290u to=320u
meas tran vref_dip_at min_at v(vref) from=290u to=320u
meas tran vref_rebound max v(vref) from=vref_dip_at to=320u
meas tran vref_settled avg v(vref) from=318u to=320u
let vref_overshoot_pct = 100*(vref_rebound - vref_settled)/(vref_settled - vref_dip)
echo "vref_overshoot_pct = $&vref_overshoot_pct"
let vref_load_mv = 1e3*(vref_before - vref_settled)
echo "vref_load_mv = $&vref_load_mv"

* VREF follower step
meas tran core_before avg xvref.core from=320u to=325u
meas tran core_after avg xvref.core from=345u to=350u
meas tran follow_before avg v(vref) from=320u to=325u
meas tran follow_after avg v(vref) from=345u to=350u
meas tran follow_max max v(vref) from=325u to=350u
let vref_follow_overshoot_pct = 100*(follow_max - follow_after)/(follow_after - follow_before)
echo "vref_follow_overshoot_pct = $&vref_follow_overshoot_pct"

* NPN collector-emitter stress over the whole run
let vce_small = v(xptat.collector_small)
let vce_large = v(xptat.collector_large) - v(xptat.emitter_large)
meas tran vce_small_max max vce_small from=0 to=350u
meas tran vce_large_max max vce_large from=0 to=350u
meas tran vce_shunt_max max v(vref) from=0 to=350u
let npn_vce_max_v = vce_small_max
if vce_large_max > npn_vce_max_v
  let npn_vce_max_v = vce_large_max
end
if vce_shunt_max > npn_vce_max_v
  let npn_vce_max_v = vce_shunt_max
end
echo "npn_vce_max_v = $&npn_vce_max_v"

* output impedance at f0: VREF demodulated over whole cycles
let phase_f0 = 2*pi*1.154meg*(time - 358u)
let in_phase_f0 = v(vref)*sin(phase_f0)
let quadrature_f0 = v(vref)*cos(phase_f0)
meas tran sum_i_f0 integ in_phase_f0 from=360u to=368.6655u
meas tran sum_q_f0 integ quadrature_f0 from=360u to=368.6655u
let vref_zout_f0_ohm = 2*sqrt(sum_i_f0^2 + sum_q_f0^2)/8.6655u/2u
echo "vref_zout_f0_ohm = $&vref_zout_f0_ohm"

* output impedance at 10 MHz, with a step fine enough that gear does not damp the tone
alterparam high_start=35u
reset
tran 0.1n 41u 0 1n uic
let phase_high = 2*pi*10meg*(time - 35u)
let in_phase_high = v(vref)*sin(phase_high)
let quadrature_high = v(vref)*cos(phase_high)
meas tran sum_i_high integ in_phase_high from=37u to=41u
meas tran sum_q_high integ quadrature_high from=37u to=41u
let vref_zout_ohm = 2*sqrt(sum_i_high^2 + sum_q_high^2)/4u/2u
echo "vref_zout_ohm = $&vref_zout_ohm"
.endc
.end
