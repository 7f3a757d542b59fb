* ------------------------------------------------------------------
* sense_slice_plain.spice  slice with the plain amplifier twin
* ------------------------------------------------------------------

.subckt sense_slice_plain BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WBL WBLB PRE_N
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
xamp SBL SBLB SAE PRE_N SO SOB VDD VSS sense_amp_plain

* wire loads
* Estimates at 0.1 fF/um on Metal2 and Metal3 until the slice is drawn.
* SBL/SBLB cross the 10.4 um slice and drop about 10 um to the amplifier.
xwsbl   SBL   VSS cparasitic C=2f
xwsblb  SBLB  VSS cparasitic C=2f
* WBL/WBLB cross the slice once
xwwbl   WBL   VSS cparasitic C=1f
xwwblb  WBLB  VSS cparasitic C=1f
* PRE_N and SAE cross the slice on Metal3 with drops to the gates
xwpre   PRE_N VSS cparasitic C=1.5f
xwsae   SAE   VSS cparasitic C=1.5f

.ends sense_slice_plain
