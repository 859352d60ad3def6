* ctrl: trim gating on the 1.2 V standard cells
.subckt ctrl TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EN B0 B1 B2 B3 B4 B5 BB0 BB1 BB2 BB3 BB4 BB5 ENO ENOB VDDD VSS

* bits gated by EN
Xand0 B0 TRIM0 EN VDDD VSS sg13g2_and2_1
Xand1 B1 TRIM1 EN VDDD VSS sg13g2_and2_1
Xand2 B2 TRIM2 EN VDDD VSS sg13g2_and2_1
Xand3 B3 TRIM3 EN VDDD VSS sg13g2_and2_1
Xand4 B4 TRIM4 EN VDDD VSS sg13g2_and2_1
Xand5 B5 TRIM5 EN VDDD VSS sg13g2_and2_1

* complements
Xnand0 BB0 TRIM0 EN VDDD VSS sg13g2_nand2_1
Xnand1 BB1 TRIM1 EN VDDD VSS sg13g2_nand2_1
Xnand2 BB2 TRIM2 EN VDDD VSS sg13g2_nand2_1
Xnand3 BB3 TRIM3 EN VDDD VSS sg13g2_nand2_1
Xnand4 BB4 TRIM4 EN VDDD VSS sg13g2_nand2_1
Xnand5 BB5 TRIM5 EN VDDD VSS sg13g2_nand2_1

* enable, both polarities
Xbuffer ENO EN VDDD VSS sg13g2_buf_1
Xinverter ENOB EN VDDD VSS sg13g2_inv_1
.ends ctrl
