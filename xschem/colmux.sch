v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
colmux.sch  read and write pass devices of one column
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} 40 -480 0 0 {name=p1 lab=BL}
C {iopin.sym} 40 -450 0 0 {name=p2 lab=BLB}
C {iopin.sym} 40 -420 0 0 {name=p3 lab=SBL}
C {iopin.sym} 40 -390 0 0 {name=p4 lab=SBLB}
C {iopin.sym} 40 -360 0 0 {name=p5 lab=WBL}
C {iopin.sym} 40 -330 0 0 {name=p6 lab=WBLB}
C {ipin.sym} 40 -300 0 0 {name=p7 lab=RSEL_N}
C {ipin.sym} 40 -270 0 0 {name=p8 lab=WSEL}
C {iopin.sym} 40 -240 0 0 {name=p9 lab=VDD}
C {iopin.sym} 40 -210 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPR
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -430 0 1 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 320 -370 0 1 {name=l2 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 280 -400 0 0 {name=l3 sig_type=std_logic lab=RSEL_N}
C {lab_pin.sym} 320 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MPRB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -430 0 1 {name=l5 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 520 -370 0 1 {name=l6 sig_type=std_logic lab=SBLB}
C {lab_pin.sym} 480 -400 0 0 {name=l7 sig_type=std_logic lab=RSEL_N}
C {lab_pin.sym} 520 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {read pass 1.0/0.13
PMOS passes the level near VDD,
SBL follows BL within about 50 ps} 260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MNW
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -180 0 1 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 320 -120 0 1 {name=l10 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 280 -150 0 0 {name=l11 sig_type=std_logic lab=WSEL}
C {lab_pin.sym} 320 -150 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MNWB
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -180 0 1 {name=l13 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 520 -120 0 1 {name=l14 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 480 -150 0 0 {name=l15 sig_type=std_logic lab=WSEL}
C {lab_pin.sym} 520 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {write pass 1.5/0.13
pulls the high side of the cell
low with the driver at sf -40 C} 260 -90 0 0 0.2 0.2 {}
