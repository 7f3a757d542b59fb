v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
addr_latch.sch  address latch, open while OPEN is high
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {pass gate 0.5/0.5, driven
from the pin's kit buffer
while CLK is low and no
access runs} 60 -420 0 0 0.2 0.2 {}
T {storage inverter, minimum
load on the pass gate} 360 -420 0 0 0.2 0.2 {}
T {keeper 0.3, cut while open. A
plain weak keeper of 0.3/0.5
held x at 0.37 V against the pass
gate at slow} 660 -440 0 0 0.2 0.2 {}
T {output 1.2/0.6 into one
predecoder address input
(about 11 fF) and 15 um
of wire} 960 -420 0 0 0.2 0.2 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=D}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=OPEN}
C {ipin.sym} 40 -420 0 0 {name=p3 lab=OPEN_N}
C {opin.sym} 200 -390 0 0 {name=p4 lab=Q}
C {iopin.sym} 40 -360 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -330 0 0 {name=p6 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -260 0 0 {name=MPT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -290 0 1 {name=l1 lab=D}
C {lab_pin.sym} 80 -260 0 0 {name=l2 lab=OPEN_N}
C {lab_pin.sym} 120 -230 0 1 {name=l3 lab=x}
C {lab_pin.sym} 120 -260 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MNT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=x}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=OPEN}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=D}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -260 0 0 {name=l10 lab=x}
C {lab_pin.sym} 420 -230 0 1 {name=l11 lab=xb}
C {lab_pin.sym} 420 -260 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=xb}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=x}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MPK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 680 -300 0 0 {name=l18 lab=xb}
C {lab_pin.sym} 720 -270 0 1 {name=l19 lab=keep_p}
C {lab_pin.sym} 720 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 0 {name=MPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 1 {name=l21 lab=keep_p}
C {lab_pin.sym} 680 -180 0 0 {name=l22 lab=OPEN}
C {lab_pin.sym} 720 -150 0 1 {name=l23 lab=x}
C {lab_pin.sym} 720 -180 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l25 lab=x}
C {lab_pin.sym} 680 -60 0 0 {name=l26 lab=OPEN_N}
C {lab_pin.sym} 720 -30 0 1 {name=l27 lab=keep_n}
C {lab_pin.sym} 720 -60 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=MNK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l29 lab=keep_n}
C {lab_pin.sym} 680 60 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 720 90 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 60 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 0 {name=MPO l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -260 0 0 {name=l34 lab=xb}
C {lab_pin.sym} 1020 -230 0 1 {name=l35 lab=Q}
C {lab_pin.sym} 1020 -260 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MNO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l37 lab=Q}
C {lab_pin.sym} 980 -100 0 0 {name=l38 lab=xb}
C {lab_pin.sym} 1020 -70 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l40 lab=VSS}
