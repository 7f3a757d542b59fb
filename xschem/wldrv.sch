v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
wldrv.sch  row select gate and word-line driver
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {NAND3 pull-up 0.8 on the address
inputs and 1.2 on WLON, which alone
lifts nsel to end the word line and is
sized for that edge at slow} 80 -340 0 0 0.2 0.2 {}
T {NAND3 pull-down 2.6 on the address
inputs, settled before WLON rises.
WLON device 0.6 on top of the stack.
At 0.4 its mismatch moved the word line
against the replica by 13 ps (sigma) at
sf, 0.6 halves that for 6 fF more WLON} 80 -40 0 0 0.2 0.2 {}
T {driver 5.0/3.0, skewed for the
rising edge, into 32 access gates and
42 um of line (about 25 fF)} 480 -340 0 0 0.2 0.2 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=A}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=B}
C {opin.sym} 200 -480 0 0 {name=p3 lab=WL}
C {iopin.sym} 40 -420 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -390 0 0 {name=p5 lab=VSS}
C {ipin.sym} 40 -360 0 0 {name=p6 lab=WLON}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -260 0 0 {name=MPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -290 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -260 0 0 {name=l2 lab=A}
C {lab_pin.sym} 120 -230 0 1 {name=l3 lab=nsel}
C {lab_pin.sym} 120 -260 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -260 0 0 {name=MPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -260 0 0 {name=l6 lab=B}
C {lab_pin.sym} 320 -230 0 1 {name=l7 lab=nsel}
C {lab_pin.sym} 320 -260 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -160 0 0 {name=MNA l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l9 lab=top}
C {lab_pin.sym} 80 -160 0 0 {name=l10 lab=A}
C {lab_pin.sym} 120 -130 0 1 {name=l11 lab=stack}
C {lab_pin.sym} 120 -160 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=MNB l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 1 {name=l13 lab=stack}
C {lab_pin.sym} 80 -80 0 0 {name=l14 lab=B}
C {lab_pin.sym} 120 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 -80 0 1 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -260 0 0 {name=MPD l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -290 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -260 0 0 {name=l18 lab=nsel}
C {lab_pin.sym} 520 -230 0 1 {name=l19 lab=WL}
C {lab_pin.sym} 520 -260 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=MND l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l21 lab=WL}
C {lab_pin.sym} 480 -120 0 0 {name=l22 lab=nsel}
C {lab_pin.sym} 520 -90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -120 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -360 0 0 {name=MPK l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -390 0 1 {name=l900 lab=VDD}
C {lab_pin.sym} 280 -360 0 0 {name=l901 lab=WLON}
C {lab_pin.sym} 320 -330 0 1 {name=l902 lab=nsel}
C {lab_pin.sym} 320 -360 0 1 {name=l903 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=MNK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l900 lab=nsel}
C {lab_pin.sym} 680 -160 0 0 {name=l901 lab=WLON}
C {lab_pin.sym} 720 -130 0 1 {name=l902 lab=top}
C {lab_pin.sym} 720 -160 0 1 {name=l903 lab=VSS}
