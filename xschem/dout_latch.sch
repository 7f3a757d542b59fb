v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
dout_latch.sch  output data latch set by SO or SOB
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=SO}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=SOB}
C {opin.sym} 40 -420 0 0 {name=p3 lab=Q}
C {iopin.sym} 40 -390 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -360 0 0 {name=p5 lab=VSS}
T {NOR pair, no contention on set
NMOS 0.5/0.13, stacked PMOS 1.0/0.13} 260 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPA1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -370 0 1 {name=l2 sig_type=std_logic lab=XA}
C {lab_pin.sym} 280 -400 0 0 {name=l3 sig_type=std_logic lab=SO}
C {lab_pin.sym} 320 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPA2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=XA}
C {lab_pin.sym} 320 -270 0 1 {name=l6 sig_type=std_logic lab=lb}
C {lab_pin.sym} 280 -300 0 0 {name=l7 sig_type=std_logic lab=l}
C {lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=MNA1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -210 0 1 {name=l9 sig_type=std_logic lab=lb}
C {lab_pin.sym} 320 -150 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -180 0 0 {name=l11 sig_type=std_logic lab=SO}
C {lab_pin.sym} 320 -180 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -180 0 0 {name=MNA2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 -210 0 1 {name=l13 sig_type=std_logic lab=lb}
C {lab_pin.sym} 470 -150 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 -180 0 0 {name=l15 sig_type=std_logic lab=l}
C {lab_pin.sym} 470 -180 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MPB1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -430 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -370 0 1 {name=l18 sig_type=std_logic lab=XB}
C {lab_pin.sym} 680 -400 0 0 {name=l19 sig_type=std_logic lab=SOB}
C {lab_pin.sym} 720 -400 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MPB2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 1 {name=l21 sig_type=std_logic lab=XB}
C {lab_pin.sym} 720 -270 0 1 {name=l22 sig_type=std_logic lab=l}
C {lab_pin.sym} 680 -300 0 0 {name=l23 sig_type=std_logic lab=lb}
C {lab_pin.sym} 720 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=MNB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -210 0 1 {name=l25 sig_type=std_logic lab=l}
C {lab_pin.sym} 720 -150 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -180 0 0 {name=l27 sig_type=std_logic lab=SOB}
C {lab_pin.sym} 720 -180 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -180 0 0 {name=MNB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 -210 0 1 {name=l29 sig_type=std_logic lab=l}
C {lab_pin.sym} 870 -150 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 830 -180 0 0 {name=l31 sig_type=std_logic lab=lb}
C {lab_pin.sym} 870 -180 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {Q inverter 1.5/0.75
drives a kit buffer and 10 fF
of wire, taken from lb so that
Q has the polarity of l} 1010 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MPQ
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -430 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -370 0 1 {name=l34 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1080 -400 0 0 {name=l35 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1120 -400 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MNQ
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -330 0 1 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1120 -270 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -300 0 0 {name=l39 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1120 -300 0 1 {name=l40 sig_type=std_logic lab=VSS}
