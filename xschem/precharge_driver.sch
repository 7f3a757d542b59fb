v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
precharge_driver.sch  PRE_N from ACTIVE and the replica word line
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {NOR2 pull-up 2.0 each in series.
Precharge returns only once the
replica word line is low} 160 -440 0 0 0.2 0.2 {}
T {ACTIVE pull-down 1.0, so
precharge ends ahead of
the word line} 380 60 0 0 0.2 0.2 {}
T {driver 3.0/1.5 for 45 to 60 fF of
precharge gates and wire; slower
on the 130 fF of today's slices} 860 -440 0 0 0.2 0.2 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=ACTIVE}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=RWL}
C {opin.sym} 200 -420 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} 40 -390 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -360 0 0 {name=p5 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPR l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=RWL}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=up}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=MPA l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l5 lab=up}
C {lab_pin.sym} 80 -180 0 0 {name=l6 lab=ACTIVE}
C {lab_pin.sym} 120 -150 0 1 {name=l7 lab=on}
C {lab_pin.sym} 120 -180 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MNA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l9 lab=on}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=ACTIVE}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=MNR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l13 lab=on}
C {lab_pin.sym} 580 -60 0 0 {name=l14 lab=RWL}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -260 0 0 {name=MPO l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -260 0 0 {name=l18 lab=on}
C {lab_pin.sym} 920 -230 0 1 {name=l19 lab=PRE_N}
C {lab_pin.sym} 920 -260 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MNO l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l21 lab=PRE_N}
C {lab_pin.sym} 880 -100 0 0 {name=l22 lab=on}
C {lab_pin.sym} 920 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 920 -100 0 1 {name=l24 lab=VSS}
