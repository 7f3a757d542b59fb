* ------------------------------------------------------------------
* control.spice  address capture, sequencing and line drivers
* ------------------------------------------------------------------

.subckt control CLK CE WE RST_N A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 SAE SAE_RD WDONE RWL
+ RA0 RA1 RA2 RA3 ACTIVE RD PRE_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3
+ WSEL0 WSEL1 WSEL2 WSEL3 WDATA0 WDATA1 WDATA2 WDATA3 VDD VSS

* ------------------------------------------------------------------
* Address latches
* ------------------------------------------------------------------

xopen CLK ACTIVE SAE open open_n VDD VSS latch_open

xlatch0 A0 open open_n column0 VDD VSS addr_latch
xlatch1 A1 open open_n column1 VDD VSS addr_latch
xlatch2 A2 open open_n RA0     VDD VSS addr_latch
xlatch3 A3 open open_n RA1     VDD VSS addr_latch
xlatch4 A4 open open_n RA2     VDD VSS addr_latch
xlatch5 A5 open open_n RA3     VDD VSS addr_latch

* ------------------------------------------------------------------
* Sequencing, write mode and data (kit cells)
* ------------------------------------------------------------------

xctrl CLK CE WE RST_N column0 column1 D0 D1 D2 D3 SAE_RD WDONE ACTIVE
+ access write read_column0 read_column1 read_column2 read_column3
+ WSEL0 WSEL1 WSEL2 WSEL3 WDATA0 WDATA1 WDATA2 WDATA3 VDD VSS ctrl

* ------------------------------------------------------------------
* Line drivers
* ------------------------------------------------------------------

xactive access ACTIVE VDD VSS active_driver
xread   write RD VDD VSS read_driver
xpre    ACTIVE RWL PRE_N VDD VSS precharge_driver

xrsel0 ACTIVE read_column0 RSEL_N0 VDD VSS select_driver
xrsel1 ACTIVE read_column1 RSEL_N1 VDD VSS select_driver
xrsel2 ACTIVE read_column2 RSEL_N2 VDD VSS select_driver
xrsel3 ACTIVE read_column3 RSEL_N3 VDD VSS select_driver

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

* OPEN and OPEN_N run along the six latches, about 12 um of Metal1 each
xw_open   open   VSS cparasitic C=2f
xw_open_n open_n VSS cparasitic C=2f

* ACTIVE inside the control, to the kit cells and the five drivers, about
* 20 um at 0.15 fF/um. Its runs to the decoder and the replica are in
* their own netlists.
xw_active ACTIVE VSS cparasitic C=3f

.ends control
