* ------------------------------------------------------------------
* zapsen.spice  64x4 SRAM macro, top level
* ------------------------------------------------------------------

.subckt zapsen CLK CE WE RST_N A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VSS

* ------------------------------------------------------------------
* Control
* ------------------------------------------------------------------

xcontrol CLK CE WE RST_N A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 SAE SAE_RD WDONE RWL
+ RA0 RA1 RA2 RA3 ACTIVE RD PRE_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3
+ WSEL0 WSEL1 WSEL2 WSEL3 WDATA0 WDATA1 WDATA2 WDATA3 VDD VSS control

* ------------------------------------------------------------------
* Row decoder and array
* ------------------------------------------------------------------

xrowdec RA0 RA1 RA2 RA3 ACTIVE RD SAE_EARLY_N WRITE_TAP_N WLON WL0 WL1 WL2 WL3 WL4 WL5
+ WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS rowdec

xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array

* ------------------------------------------------------------------
* Replica word line and sense-enable chain
* ------------------------------------------------------------------

xreplica WLON RWL VDD VSS wl_replica
xchain RWL ACTIVE RD SAE_EARLY_N SAE SAE_RD WRITE_TAP_N WDONE VDD VSS sae_chain

* ------------------------------------------------------------------
* Sense slices, write drivers and output latches
* ------------------------------------------------------------------

xslice0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WBL0 WBLB0 PRE_N
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 SAE_RD SO0 SOB0 VDD VSS sense_slice
xslice1 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 WBL1 WBLB1 PRE_N
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 SAE_RD SO1 SOB1 VDD VSS sense_slice
xslice2 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 WBL2 WBLB2 PRE_N
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 SAE_RD SO2 SOB2 VDD VSS sense_slice
xslice3 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WBL3 WBLB3 PRE_N
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 SAE_RD SO3 SOB3 VDD VSS sense_slice

xwdrv0 WDATA0 WBL0 WBLB0 VDD VSS wdriver
xwdrv1 WDATA1 WBL1 WBLB1 VDD VSS wdriver
xwdrv2 WDATA2 WBL2 WBLB2 VDD VSS wdriver
xwdrv3 WDATA3 WBL3 WBLB3 VDD VSS wdriver

xdout0 SO0 SOB0 Q0 VDD VSS dout_latch
xdout1 SO1 SOB1 Q1 VDD VSS dout_latch
xdout2 SO2 SOB2 Q2 VDD VSS dout_latch
xdout3 SO3 SOB3 Q3 VDD VSS dout_latch

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

* Slice controls come 20 um from the control on Metal3, 0.15 fF/um, 3 fF.
* Their crossing of the four slices is in the extraction of the drawn
* slice.
xw_pre_n   PRE_N   VSS cparasitic C=3f
xw_rsel_n0 RSEL_N0 VSS cparasitic C=3f
xw_rsel_n1 RSEL_N1 VSS cparasitic C=3f
xw_rsel_n2 RSEL_N2 VSS cparasitic C=3f
xw_rsel_n3 RSEL_N3 VSS cparasitic C=3f
xw_wsel0   WSEL0   VSS cparasitic C=3f
xw_wsel1   WSEL1   VSS cparasitic C=3f
xw_wsel2   WSEL2   VSS cparasitic C=3f
xw_wsel3   WSEL3   VSS cparasitic C=3f
xw_sae_rd  SAE_RD  VSS cparasitic C=3f

* Row address from the control, about 15 um each at 0.15 fF/um. The
* wires of ACTIVE, RD and the chain's taps to the WLON driver are inside
* rowdec, and ACTIVE's 15 um to the chain's hold is here.
xw_ra0  RA0  VSS cparasitic C=2.5f
xw_ra1  RA1  VSS cparasitic C=2.5f
xw_ra2  RA2  VSS cparasitic C=2.5f
xw_ra3  RA3  VSS cparasitic C=2.5f
xw_active ACTIVE VSS cparasitic C=3f

* SAE_RD, SAE and WDONE return 25 um to the control at 0.2 fF/um, and RD
* comes the same way to the chain
xw_sae_rd_ret SAE_RD VSS cparasitic C=5f
xw_sae_ret    SAE    VSS cparasitic C=5f
xw_wdone      WDONE  VSS cparasitic C=5f
xw_rd         RD     VSS cparasitic C=5f

* Write data from the control to the drivers under each slice, 25 um
xw_wdata0 WDATA0 VSS cparasitic C=4f
xw_wdata1 WDATA1 VSS cparasitic C=4f
xw_wdata2 WDATA2 VSS cparasitic C=4f
xw_wdata3 WDATA3 VSS cparasitic C=4f

* Sense outputs to the latches, under 5 um
xw_so0  SO0  VSS cparasitic C=1f
xw_sob0 SOB0 VSS cparasitic C=1f
xw_so1  SO1  VSS cparasitic C=1f
xw_sob1 SOB1 VSS cparasitic C=1f
xw_so2  SO2  VSS cparasitic C=1f
xw_sob2 SOB2 VSS cparasitic C=1f
xw_so3  SO3  VSS cparasitic C=1f
xw_sob3 SOB3 VSS cparasitic C=1f

.ends zapsen
