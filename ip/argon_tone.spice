* argon_tone: trimmed CCCII+ bandpass for the 1.154 MHz pilot tone
.subckt argon_tone IN OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EN VDD VDDD VSS

* Trim gating, 1.2 V
XCTRL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EN b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 eno enob VDDD VSS ctrl

* VDDD detector and level shifters
XOK VDDD ok VDD VSS vddd_ok
XSHIFTEN eno enob ok enh enhb VDD VSS lvlshift
XSHIFT0 b0 bb0 ok d0 db0 VDD VSS lvlshift
XSHIFT1 b1 bb1 ok d1 db1 VDD VSS lvlshift
XSHIFT2 b2 bb2 ok d2 db2 VDD VSS lvlshift
XSHIFT3 b3 bb3 ok d3 db3 VDD VSS lvlshift
XSHIFT4 b4 bb4 ok d4 db4 VDD VSS lvlshift
XSHIFT5 b5 bb5 ok d5 db5 VDD VSS lvlshift

* PTAT current, VREF and I0 DAC
XPTAT idac ivref enh enhb VDD VSS ptat
XVREF ivref vref enh enhb VDD VSS vref
XDAC idac i0 d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 enh enhb VDD VSS dac

* C1, 30 pF in four plates; bottom plates on the driven side
XC1A y IN cap_cmim w=70.7u l=70.7u
XC1B y IN cap_cmim w=70.7u l=70.7u
XC1C y IN cap_cmim w=70.7u l=70.7u
XC1D y IN cap_cmim w=70.7u l=70.7u

* R1, 6.5 kOhm, the same rppd as the PTAT resistor so that Rx tracks it
XR1 y vref VSS rppd w=2u l=50u b=0

* Conveyor, X and Z tied
XCORE y x x i0 enh enhb VDD VSS cccii

* C2, 30 pF to VSS
XC2A x VSS cap_cmim w=70.7u l=70.7u
XC2B x VSS cap_cmim w=70.7u l=70.7u
XC2C x VSS cap_cmim w=70.7u l=70.7u
XC2D x VSS cap_cmim w=70.7u l=70.7u

* Output buffer
XBUF x OUT vref enh enhb VDD VSS buffer

* Estimated wire loads
CWY y VSS 60f
CWX x VSS 60f
CWVREF vref VSS 40f
CWI0 i0 VSS 30f
CWIDAC idac VSS 20f
CWOUT OUT VSS 40f
.ends argon_tone
