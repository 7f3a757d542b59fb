* ------------------------------------------------------------------
* rowdec.spice  row decoder, two predecoders and sixteen drivers
* ------------------------------------------------------------------

.subckt rowdec RA0 RA1 RA2 RA3 ACTIVE RD SAE_EARLY_N WRITE_TAP_N WLON WL0 WL1 WL2 WL3
+ WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* predecoders
xpre_low  RA0 RA1 low0  low1  low2  low3  VDD VSS predec
xpre_high RA2 RA3 high0 high1 high2 high3 VDD VSS predec

* word-line enable
xwlon ACTIVE RD SAE_EARLY_N WRITE_TAP_N WLON VDD VSS wlon_driver

* drivers, row r = 4 x high + low
xwl0  low0 high0 WL0  VDD VSS WLON wldrv
xwl1  low1 high0 WL1  VDD VSS WLON wldrv
xwl2  low2 high0 WL2  VDD VSS WLON wldrv
xwl3  low3 high0 WL3  VDD VSS WLON wldrv
xwl4  low0 high1 WL4  VDD VSS WLON wldrv
xwl5  low1 high1 WL5  VDD VSS WLON wldrv
xwl6  low2 high1 WL6  VDD VSS WLON wldrv
xwl7  low3 high1 WL7  VDD VSS WLON wldrv
xwl8  low0 high2 WL8  VDD VSS WLON wldrv
xwl9  low1 high2 WL9  VDD VSS WLON wldrv
xwl10 low2 high2 WL10 VDD VSS WLON wldrv
xwl11 low3 high2 WL11 VDD VSS WLON wldrv
xwl12 low0 high3 WL12 VDD VSS WLON wldrv
xwl13 low1 high3 WL13 VDD VSS WLON wldrv
xwl14 low2 high3 WL14 VDD VSS WLON wldrv
xwl15 low3 high3 WL15 VDD VSS WLON wldrv

* enable wires
* ACTIVE and RD come about 15 um from the control, and SAE_EARLY_N and
* WRITE_TAP_N about 15 um from the chain, each at 0.2 fF/um. WLON runs
* 51 um of Metal2 along the drivers, with the replica's driver at its far
* end.
xwire_active  ACTIVE      VSS cparasitic C=3f
xwire_early   SAE_EARLY_N VSS cparasitic C=3f
xwire_tap     WRITE_TAP_N VSS cparasitic C=3f
xwire_rd      RD          VSS cparasitic C=3f
xwire_wlon    WLON        VSS cparasitic C=10f

* predecoded lines
* Each runs the height of the decoder, 16 rows at 3.2 um (51 um of Metal2),
* at 0.2 fF/um.
xwire_low0  low0  VSS cparasitic C=10f
xwire_low1  low1  VSS cparasitic C=10f
xwire_low2  low2  VSS cparasitic C=10f
xwire_low3  low3  VSS cparasitic C=10f
xwire_high0 high0 VSS cparasitic C=10f
xwire_high1 high1 VSS cparasitic C=10f
xwire_high2 high2 VSS cparasitic C=10f
xwire_high3 high3 VSS cparasitic C=10f

* word lines
* Each crosses 16 cells at 2.6 um (42 um) on Metal1 over the poly gates,
* taken as 0.2 fF/um with both neighbours. The access gates come from the
* devices.
xwire_wl0  WL0  VSS cparasitic C=8.3f
xwire_wl1  WL1  VSS cparasitic C=8.3f
xwire_wl2  WL2  VSS cparasitic C=8.3f
xwire_wl3  WL3  VSS cparasitic C=8.3f
xwire_wl4  WL4  VSS cparasitic C=8.3f
xwire_wl5  WL5  VSS cparasitic C=8.3f
xwire_wl6  WL6  VSS cparasitic C=8.3f
xwire_wl7  WL7  VSS cparasitic C=8.3f
xwire_wl8  WL8  VSS cparasitic C=8.3f
xwire_wl9  WL9  VSS cparasitic C=8.3f
xwire_wl10 WL10 VSS cparasitic C=8.3f
xwire_wl11 WL11 VSS cparasitic C=8.3f
xwire_wl12 WL12 VSS cparasitic C=8.3f
xwire_wl13 WL13 VSS cparasitic C=8.3f
xwire_wl14 WL14 VSS cparasitic C=8.3f
xwire_wl15 WL15 VSS cparasitic C=8.3f

.ends rowdec
