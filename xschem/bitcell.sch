v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
bitcell.sch  six-transistor storage cell
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {access 0.20/0.13
read current 30-60 uA
at typ with the pull-down} 60 -160 0 0 0.2 0.2 {}
T {pull-down 0.30/0.13
1.5 x access, holds the
0 node down in a read} 220 -100 0 0 0.2 0.2 {}
T {pull-up 0.15/0.13
minimum, loses to the
write mux and driver} 220 -340 0 0 0.2 0.2 {}
C {iopin.sym} 40 -480 0 0 {name=p1 lab=BL}
C {iopin.sym} 40 -450 0 0 {name=p2 lab=BLB}
C {ipin.sym} 40 -420 0 0 {name=p3 lab=WL}
C {iopin.sym} 40 -390 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -360 0 0 {name=p5 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MAL l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=WL}
C {lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=q}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 260 -280 0 0 {name=MPL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -310 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -280 0 0 {name=l6 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 -250 0 1 {name=l7 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 -280 0 1 {name=l8 sig_type=std_logic lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 260 -160 0 0 {name=MNL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -190 0 1 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 240 -160 0 0 {name=l10 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 -130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -160 0 1 {name=l12 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 460 -280 0 0 {name=MPR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -310 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -280 0 0 {name=l14 sig_type=std_logic lab=q}
C {lab_pin.sym} 480 -250 0 1 {name=l15 sig_type=std_logic lab=qb}
C {lab_pin.sym} 480 -280 0 1 {name=l16 sig_type=std_logic lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 460 -160 0 0 {name=MNR l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -190 0 1 {name=l17 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 -160 0 0 {name=l18 sig_type=std_logic lab=q}
C {lab_pin.sym} 480 -130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -160 0 1 {name=l20 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 0 {name=MAR l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -230 0 1 {name=l21 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 600 -200 0 0 {name=l22 sig_type=std_logic lab=WL}
C {lab_pin.sym} 640 -170 0 1 {name=l23 sig_type=std_logic lab=qb}
C {lab_pin.sym} 640 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
