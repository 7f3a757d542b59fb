v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
select_driver.sch  read column select, NAND of ACTIVE and SEL
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {pull-up 1.0 each, the select's
end after the access} 60 -420 0 0 0.2 0.2 {}
T {pull-down 1.5 each in series into
eight mux PMOS of 1.0 and the
line over the slices (about 20 fF).
ACTIVE, which comes last, is on top} 360 -120 0 0 0.2 0.2 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=ACTIVE}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=SEL}
C {opin.sym} 200 -420 0 0 {name=p3 lab=RSEL_N}
C {iopin.sym} 40 -390 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -360 0 0 {name=p5 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -260 0 0 {name=MPA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -290 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -260 0 0 {name=l2 lab=ACTIVE}
C {lab_pin.sym} 120 -230 0 1 {name=l3 lab=RSEL_N}
C {lab_pin.sym} 120 -260 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -260 0 0 {name=MPS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -260 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 320 -230 0 1 {name=l7 lab=RSEL_N}
C {lab_pin.sym} 320 -260 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MNA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=RSEL_N}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=ACTIVE}
C {lab_pin.sym} 120 -70 0 1 {name=l11 lab=stack}
C {lab_pin.sym} 120 -100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MNS l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -10 0 1 {name=l13 lab=stack}
C {lab_pin.sym} 80 20 0 0 {name=l14 lab=SEL}
C {lab_pin.sym} 120 50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 20 0 1 {name=l16 lab=VSS}
