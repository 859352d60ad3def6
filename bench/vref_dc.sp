ptat and vref: the settled level of VREF after power-up

* The level alone, for the mismatch samples of row vref_level_mismatch_slow_cold and the PTAT fault:
* bench references gives it at 95 us of a 369 us run at 5 ns steps, which its steps and tones need.

* supplies: 10 us ramp, EN high from the start
Vsupply vdd 0 pwl(0 0 10u {vdd})
Venh enh 0 pwl(0 0 10u {vdd})
Venhb enhb 0 0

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

.option method=gear reltol=1e-4
.control
save vref
tran 20n 60u 0 20n uic
meas tran vref_v find v(vref) at=59u
meas tran vref_early find v(vref) at=50u
.endc
.end
