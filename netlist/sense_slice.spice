* ------------------------------------------------------------------
* sense_slice.spice  precharge, 4:1 mux and amplifier of one bit
* ------------------------------------------------------------------

.subckt sense_slice BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WBL WBLB PRE_N
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 SAE SO SOB VDD VSS

* column precharge
xpre0 BL0 BLB0 PRE_N VDD precharge
xpre1 BL1 BLB1 PRE_N VDD precharge
xpre2 BL2 BLB2 PRE_N VDD precharge
xpre3 BL3 BLB3 PRE_N VDD precharge

* column mux
xmux0 BL0 BLB0 SBL SBLB WBL WBLB RSEL_N0 WSEL0 VDD VSS colmux
xmux1 BL1 BLB1 SBL SBLB WBL WBLB RSEL_N1 WSEL1 VDD VSS colmux
xmux2 BL2 BLB2 SBL SBLB WBL WBLB RSEL_N2 WSEL2 VDD VSS colmux
xmux3 BL3 BLB3 SBL SBLB WBL WBLB RSEL_N3 WSEL3 VDD VSS colmux

* amplifier
xamp SBL SBLB SAE PRE_N SO SOB VDD VSS sense_amp

* wires
* The slice is drawn (layout/sense_slice.tcl); its extraction carries the
* capacitance of its wires, so no estimate stands here.

.ends sense_slice
