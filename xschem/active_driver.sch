v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
active_driver.sch  driver of the access flag ACTIVE
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {first stage 1.0/0.5, a light
load on the flop's output} 60 -420 0 0 0.2 0.2 {}
T {4.0/2.0 into the control's gates and
wire (about 25 fF) and, until the
new decoder, the old predecoder and
replica enables (about 50 fF more).
The rise starts the word line} 360 -420 0 0 0.2 0.2 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=IN}
C {opin.sym} 200 -450 0 0 {name=p2 lab=ACTIVE}
C {iopin.sym} 40 -420 0 0 {name=p3 lab=VDD}
C {iopin.sym} 40 -390 0 0 {name=p4 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -260 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -290 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -260 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 -230 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 120 -260 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=MP2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -260 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 420 -230 0 1 {name=l11 lab=ACTIVE}
C {lab_pin.sym} 420 -260 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=ACTIVE}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=VSS}
