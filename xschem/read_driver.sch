v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
read_driver.sch  read gate RD from the registered write
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {inverter 1.2/0.6 into the chain's read
gate, the word-line kill and 40 um
of wire (about 20 fF). RD changes only
at the rising edge and has until SAE
to settle, so it is not sized for speed} 260 -300 0 0 0.2 0.2 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=WRITE}
C {opin.sym} 200 -450 0 0 {name=p2 lab=RD}
C {iopin.sym} 40 -420 0 0 {name=p3 lab=VDD}
C {iopin.sym} 40 -390 0 0 {name=p4 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -260 0 0 {name=MP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -290 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -260 0 0 {name=l2 lab=WRITE}
C {lab_pin.sym} 120 -230 0 1 {name=l3 lab=RD}
C {lab_pin.sym} 120 -260 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=RD}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=WRITE}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VSS}
