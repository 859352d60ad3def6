* argon_tone in its application: 100 Ohm source, 2 pF and 100 kOhm load, TRIM pins on VDDD
* The deck supplies vdd, vddd and en, drives node source, and sets .param code.

* Trim code
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)}
ETRIM0 trim0 0 vddd 0 {bit0}
ETRIM1 trim1 0 vddd 0 {bit1}
ETRIM2 trim2 0 vddd 0 {bit2}
ETRIM3 trim3 0 vddd 0 {bit3}
ETRIM4 trim4 0 vddd 0 {bit4}
ETRIM5 trim5 0 vddd 0 {bit5}

* Source and load
RSOURCE source in 100
CLOAD out 0 2p
RLOAD out 0 100k

* IP
.include ip/argon_tone.spice
XDUT in out trim0 trim1 trim2 trim3 trim4 trim5 en vdd vddd 0 argon_tone
