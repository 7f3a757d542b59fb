v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
latch_open.sch  opening of the six address latches
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {NOR3 pull-up 1.0 each in series;
the opening has the rest of
the low phase, so it may be slow.
CLK sits next to OPEN} 200 -420 0 0 0.2 0.2 {}
T {CLK pull-down 0.8 closes the
latches at the rising edge
(six pass NMOS, six keeper
PMOS and the inverter,
about 8 fF)} 380 120 0 0 0.2 0.2 {}
T {ACTIVE and SAE 0.4,
only hold OPEN low} 620 120 0 0 0.2 0.2 {}
T {inverter 1.0/0.5 into six
pass PMOS and six keeper
NMOS, about 7 fF} 1060 -420 0 0 0.2 0.2 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=CLK}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=ACTIVE}
C {ipin.sym} 40 -420 0 0 {name=p3 lab=SAE}
C {opin.sym} 200 -390 0 0 {name=p4 lab=OPEN}
C {opin.sym} 200 -360 0 0 {name=p5 lab=OPEN_N}
C {iopin.sym} 40 -330 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 -300 0 0 {name=p7 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=ACTIVE}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=up1}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=up1}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=up2}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPC l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=up2}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 120 -70 0 1 {name=l11 lab=OPEN}
C {lab_pin.sym} 120 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MNC l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 1 {name=l13 lab=OPEN}
C {lab_pin.sym} 380 20 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 420 50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 20 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MNA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 1 {name=l17 lab=OPEN}
C {lab_pin.sym} 580 20 0 0 {name=l18 lab=ACTIVE}
C {lab_pin.sym} 620 50 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 20 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=MNS l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 1 {name=l21 lab=OPEN}
C {lab_pin.sym} 780 20 0 0 {name=l22 lab=SAE}
C {lab_pin.sym} 820 50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 20 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -260 0 0 {name=MPN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -290 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1080 -260 0 0 {name=l26 lab=OPEN}
C {lab_pin.sym} 1120 -230 0 1 {name=l27 lab=OPEN_N}
C {lab_pin.sym} 1120 -260 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l29 lab=OPEN_N}
C {lab_pin.sym} 1080 -100 0 0 {name=l30 lab=OPEN}
C {lab_pin.sym} 1120 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=l32 lab=VSS}
