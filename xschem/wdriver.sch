v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
wdriver.sch  write data onto the WBL/WBLB bus
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=D}
C {opin.sym} 40 -450 0 0 {name=p2 lab=WBL}
C {opin.sym} 40 -420 0 0 {name=p3 lab=WBLB}
C {iopin.sym} 40 -390 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -360 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -370 0 1 {name=l2 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 280 -400 0 0 {name=l3 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MNB
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -280 0 1 {name=l5 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 320 -220 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -250 0 0 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 -250 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPT
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l10 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 580 -400 0 0 {name=l11 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 620 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MNT
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -280 0 1 {name=l13 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 620 -220 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -250 0 0 {name=l15 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 620 -250 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {pull-down 2.0/0.13
in series with the 1.5 um write pass,
the low side of 21 fF falls in about 0.1 ns} 260 -180 0 0 0.2 0.2 {}
T {pull-up 1.0/0.13
only holds the high side,
the NMOS pass stops at VDD - Vt} 560 -480 0 0 0.2 0.2 {}
