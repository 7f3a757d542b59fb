* model_path
* ------------------------------------------------------------------
* model_path.sp  read path of one bit, stage by stage
* ------------------------------------------------------------------

* scripts/model.tcl runs this deck and prints the stage delays that the
* real-number model sums. The control is the macro's own level; the
* decoder, replica, chain, selected column and drawn slice are as in the
* macro. The other three slices load PRE_N, RSEL_N and SAE_RD as gates.

.include $ROOT/netlist/column.spice
.include $ROOT/netlist/rowdec.spice
.include $ROOT/build/ctrl/ctrl.spice
.include $ROOT/netlist/control.spice

.options method=gear reltol=1e-4 rshunt=1e12 klu

* ------------------------------------------------------------------
* Supply, clock and pins
* ------------------------------------------------------------------

* One read of word 20 (row 5, mux position 0) at the edge at 5 ns. The
* pins are driven through kit buffers as in the whole-macro benches.
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n)
vrst rst_source 0 pwl(0 0 2n 0 2.05n {vdd})
xbuf_clk CLK   clk_source vddb 0 sg13g2_buf_4
xbuf_rst RST_N rst_source vddb 0 sg13g2_buf_1
xbuf_ce  CE    vddb vddb 0 sg13g2_buf_1
xbuf_we  WE    0    vddb 0 sg13g2_buf_1
xbuf_a0  A0    0    vddb 0 sg13g2_buf_1
xbuf_a1  A1    0    vddb 0 sg13g2_buf_1
xbuf_a2  A2    vddb vddb 0 sg13g2_buf_1
xbuf_a3  A3    0    vddb 0 sg13g2_buf_1
xbuf_a4  A4    vddb vddb 0 sg13g2_buf_1
xbuf_a5  A5    0    vddb 0 sg13g2_buf_1
xbuf_d0  D0    0    vddb 0 sg13g2_buf_1
xbuf_d1  D1    0    vddb 0 sg13g2_buf_1
xbuf_d2  D2    0    vddb 0 sg13g2_buf_1
xbuf_d3  D3    0    vddb 0 sg13g2_buf_1

* ------------------------------------------------------------------
* Control, decoder, replica and chain
* ------------------------------------------------------------------

xcontrol CLK CE WE RST_N A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 SAE SAE_RD WDONE RWL
+ RA0 RA1 RA2 RA3 ACTIVE RD PRE_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3
+ WSEL0 WSEL1 WSEL2 WSEL3 WDATA0 WDATA1 WDATA2 WDATA3 vdd 0 control

xrowdec RA0 RA1 RA2 RA3 ACTIVE RD SAE_EARLY_N WRITE_TAP_N WLON wl0 wl1 wl2 wl3 wl4
+ wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec

xreplica WLON RWL vdd 0 wl_replica
xchain RWL ACTIVE RD SAE_EARLY_N SAE SAE_RD WRITE_TAP_N WDONE vdd 0 sae_chain

* The write tap is still on a read, so a replica and chain held in write
* mode on the same WLON give the write tap's delay from the same edge
xreplica_write WLON rwl_write vdd 0 wl_replica
xchain_write rwl_write ACTIVE 0 early_write sae_write sae_rd_write tap_write WDONE_WRITE
+ vdd 0 sae_chain
xw_early_write early_write 0 cparasitic C=3f
xw_tap_write   tap_write   0 cparasitic C=3f
xw_wdone_write WDONE_WRITE 0 cparasitic C=5f

* ------------------------------------------------------------------
* Selected column, slice and output
* ------------------------------------------------------------------

xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdd 0 column
xslice bl blb vdd vdd vdd vdd vdd vdd wbl wblb PRE_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3
+ WSEL0 WSEL1 WSEL2 WSEL3 SAE_RD so sob vdd 0 sense_slice
xwdrv WDATA0 wbl wblb vdd 0 wdriver
xlat so sob q vdd 0 dout_latch
xload q_out q vddb 0 sg13g2_buf_1
cwire q 0 10f

* ------------------------------------------------------------------
* Loads of the rest of the macro
* ------------------------------------------------------------------

* rest of word line 5: fifteen access devices reading into a pull-down
* or sitting between two nodes at VDD
xrow_read vdd  wl5 rowq 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=15
xrow_pull rowq vdd 0    0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xrow_held vdd  wl5 vdd  0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=15

* three more slices, as gates with source and drain on a rail: tails and
* output precharge on SAE_RD, input precharge on PRE_N, read PMOS on each
* RSEL_N and write NMOS on each WSEL
xload_tail 0   SAE_RD  0   0   sg13_lv_nmos w=3.0u l=0.13u ng=1 m=3
xload_opre vdd SAE_RD  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=6
xload_ipre vdd PRE_N   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=9
xload_pre  vdd PRE_N   vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=24
xload_eq   vdd PRE_N   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=12
xload_rs0  vdd RSEL_N0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=6
xload_rs1  vdd RSEL_N1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=6
xload_rs2  vdd RSEL_N2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=6
xload_rs3  vdd RSEL_N3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=6
xload_ws0  0   WSEL0   0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=6
xload_ws1  0   WSEL1   0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=6
xload_ws2  0   WSEL2   0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=6
xload_ws3  0   WSEL3   0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=6

* wires of the macro's top level, and three slice crossings of the
* extracted PRE_N (6.3 fF), SAE (8.2 fF) and RSEL_N (4.3 fF)
xw_pre_n  PRE_N   0 cparasitic C=21.9f
xw_sae_rd SAE_RD  0 cparasitic C=32.6f
xw_rsel0  RSEL_N0 0 cparasitic C=15.9f
xw_rsel1  RSEL_N1 0 cparasitic C=15.9f
xw_rsel2  RSEL_N2 0 cparasitic C=15.9f
xw_rsel3  RSEL_N3 0 cparasitic C=15.9f
xw_ra0    RA0     0 cparasitic C=2.5f
xw_ra1    RA1     0 cparasitic C=2.5f
xw_ra2    RA2     0 cparasitic C=2.5f
xw_ra3    RA3     0 cparasitic C=2.5f
xw_wdone  WDONE   0 cparasitic C=5f
xw_active ACTIVE  0 cparasitic C=3f
xw_sae    SAE     0 cparasitic C=5f
xw_rd     RD      0 cparasitic C=5f
xw_so     so      0 cparasitic C=1f
xw_sob    sob     0 cparasitic C=1f

* ------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------

* Cell 5 of the column holds 1 and the other fifteen hold 0, so that
* their leakage works against the read. The latch starts at Q = 0.
.ic v(xcol.xcell5.q)={vdd}  v(xcol.xcell5.qb)=0
.ic v(xcol.xcell0.q)=0  v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)=0  v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0  v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)=0  v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0  v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell6.q)=0  v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)=0  v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0  v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)=0  v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(xlat.l)=0 v(xlat.lb)={vdd} v(bl)={vdd} v(blb)={vdd}

.tran 10p 8n 0 50p

.control
set num_threads=1
save CLK ACTIVE WLON wl5 RWL rwl_write SAE_RD WDONE_WRITE so sob q bl blb vdd
run

* Every edge is taken after the clock edge at 5 ns. One that is not
* found keeps -1, and the run stops below.
let half = v(vdd)[0]/2
let t_clk = -1
let t_rwlen = -1
let t_wlen = -1
let t_wl = -1
let t_rwl = -1
let t_fire = -1
let t_wdone = -1
let t_rwl_write = -1
let t_q = -1
meas tran t_clk   when v(CLK)=$&half rise=1 td=4.5n
meas tran t_rwlen when v(ACTIVE)=$&half rise=1 td=4.5n
meas tran t_wlen  when v(WLON)=$&half rise=1 td=4.5n
meas tran t_wl    when v(wl5)=$&half rise=1 td=4.5n
meas tran t_rwl   when v(RWL)=$&half rise=1 td=4.5n
meas tran t_fire  when v(SAE_RD)=$&half rise=1 td=4.5n
meas tran t_wdone when v(WDONE_WRITE)=$&half rise=1 td=4.5n
meas tran t_rwl_write when v(rwl_write)=$&half rise=1 td=4.5n
meas tran t_q     when v(q)=$&half rise=1 td=4.5n
let missing = (t_clk lt 0) + (t_rwlen lt 0) + (t_wlen lt 0) + (t_wl lt 0)
let missing = missing + (t_rwl lt 0) + (t_fire lt 0) + (t_wdone lt 0) + (t_q lt 0)
let missing = missing + (t_rwl_write lt 0)
if missing gt 0
  echo "error: $&missing of the nine edges of the read were not found"
  quit 1
end

* decision: the outputs half a supply apart
let apart = abs(v(so) - v(sob))
let t_decide = -1
meas tran t_decide when apart=$&half rise=1 td=4.5n
if t_decide lt 0
  echo "error: the amplifier outputs did not part"
  quit 1
end
let dv_fire = -99
let diff = v(bl) - v(blb)
meas tran dv_fire find diff at=t_fire
if dv_fire eq -99
  echo "error: the differential at firing was not read"
  quit 1
end

* The model keeps its names: RWLEN is now ACTIVE and WLEN is WLON
let clk_rwlen_ns  = (t_rwlen - t_clk)*1e9
let clk_wlen_ns   = (t_wlen - t_clk)*1e9
let decode_ns     = (t_wl - t_wlen)*1e9
let replica_ns    = (t_rwl - t_rwlen)*1e9
let t_se_ns       = (t_fire - t_rwl)*1e9
let write_tap_ns  = (t_wdone - t_rwl_write)*1e9
let resolve_ns    = (t_decide - t_fire)*1e9
let output_ns     = (t_q - t_decide)*1e9
let path_access_ns = (t_q - t_clk)*1e9
let path_dv_mv    = dv_fire*1000
echo "clk_rwlen_ns = $&clk_rwlen_ns"
echo "clk_wlen_ns = $&clk_wlen_ns"
echo "decode_ns = $&decode_ns"
echo "replica_ns = $&replica_ns"
echo "t_se_ns = $&t_se_ns"
echo "write_tap_ns = $&write_tap_ns"
echo "path_resolve_ns = $&resolve_ns"
echo "output_ns = $&output_ns"
echo "path_access_ns = $&path_access_ns"
echo "path_dv_mv = $&path_dv_mv"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
