v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
sense_amp.sch  current-latch amplifier with PMOS-BB stabilizers
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=SBL}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=SBLB}
C {ipin.sym} 40 -420 0 0 {name=p3 lab=SAE}
C {ipin.sym} 40 -390 0 0 {name=p4 lab=PRE_N}
C {opin.sym} 40 -360 0 0 {name=p5 lab=SO}
C {opin.sym} 40 -330 0 0 {name=p6 lab=SOB}
C {iopin.sym} 40 -300 0 0 {name=p7 lab=VDD}
C {iopin.sym} 40 -270 0 0 {name=p8 lab=VSS}
T {O1/O2 precharge 0.5/0.13
restores the outputs well
inside the precharge phase} 160 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPO1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -170 0 1 {name=l2 sig_type=std_logic lab=O1}
C {lab_pin.sym} 280 -200 0 0 {name=l3 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 320 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPO2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -170 0 1 {name=l6 sig_type=std_logic lab=O2}
C {lab_pin.sym} 880 -200 0 0 {name=l7 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 920 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {latch NMOS 2.0/0.3, PMOS 1.0/0.2
NMOS at 1.0/0.2 gave a third more
offset sigma, PMOS kept short for speed} 460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPL1
l=0.2u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -170 0 1 {name=l10 sig_type=std_logic lab=O1}
C {lab_pin.sym} 480 -200 0 0 {name=l11 sig_type=std_logic lab=O2}
C {lab_pin.sym} 520 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPL2
l=0.2u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -230 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -170 0 1 {name=l14 sig_type=std_logic lab=O2}
C {lab_pin.sym} 680 -200 0 0 {name=l15 sig_type=std_logic lab=O1}
C {lab_pin.sym} 720 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=MNL1
l=0.3u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -80 0 1 {name=l17 sig_type=std_logic lab=O1}
C {lab_pin.sym} 520 -20 0 1 {name=l18 sig_type=std_logic lab=INT1}
C {lab_pin.sym} 480 -50 0 0 {name=l19 sig_type=std_logic lab=O2}
C {lab_pin.sym} 520 -50 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=MNL2
l=0.3u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -80 0 1 {name=l21 sig_type=std_logic lab=O2}
C {lab_pin.sym} 720 -20 0 1 {name=l22 sig_type=std_logic lab=INT2}
C {lab_pin.sym} 680 -50 0 0 {name=l23 sig_type=std_logic lab=O1}
C {lab_pin.sym} 720 -50 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {input pair 2.5/0.4 = 1.0 um2
sigma Vt 3.9 mV each, the main
share of the offset budget} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN1
l=0.4u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 70 0 1 {name=l25 sig_type=std_logic lab=INT1}
C {lab_pin.sym} 520 130 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 480 100 0 0 {name=l27 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 520 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN2
l=0.4u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 1 {name=l29 sig_type=std_logic lab=INT2}
C {lab_pin.sym} 720 130 0 1 {name=l30 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 680 100 0 0 {name=l31 sig_type=std_logic lab=SBLB}
C {lab_pin.sym} 720 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {tail 3.0/0.13
resolves within 0.2 ns at slow} 560 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNT
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 220 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 280 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 250 0 0 {name=l35 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 620 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {stabilizers 1.0/0.13
minimum length for the most
subthreshold current, width
kept small so INT1/INT2
see little junction load} 80 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 50 0 0 {name=MPS1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 20 0 1 {name=l37 sig_type=std_logic lab=SBLB}
C {lab_pin.sym} 320 80 0 1 {name=l38 sig_type=std_logic lab=INT1}
C {lab_pin.sym} 280 50 0 0 {name=l39 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 320 50 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 50 0 0 {name=MPS2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 20 0 1 {name=l41 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 920 80 0 1 {name=l42 sig_type=std_logic lab=INT2}
C {lab_pin.sym} 880 50 0 0 {name=l43 sig_type=std_logic lab=SBLB}
C {lab_pin.sym} 920 50 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {input precharge 0.5/0.13
the read pass is off during
precharge, so SBL/SBLB need
their own} 1060 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MPI1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -230 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -170 0 1 {name=l46 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 1080 -200 0 0 {name=l47 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 1120 -200 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MPI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -230 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -170 0 1 {name=l50 sig_type=std_logic lab=SBLB}
C {lab_pin.sym} 1280 -200 0 0 {name=l51 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 1320 -200 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPIE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -230 0 1 {name=l53 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 1520 -170 0 1 {name=l54 sig_type=std_logic lab=SBLB}
C {lab_pin.sym} 1480 -200 0 0 {name=l55 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 1520 -200 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {output inverters 1.0/0.5
equal loads on O1 and O2,
drive the latch and wire} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 50 0 0 {name=MPSO
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 20 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 80 0 1 {name=l58 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1080 50 0 0 {name=l59 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1120 50 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=MNSO
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 120 0 1 {name=l61 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1120 180 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 150 0 0 {name=l63 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1120 150 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 50 0 0 {name=MPSOB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 20 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 80 0 1 {name=l66 sig_type=std_logic lab=SOB}
C {lab_pin.sym} 1280 50 0 0 {name=l67 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1320 50 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=MNSOB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 120 0 1 {name=l69 sig_type=std_logic lab=SOB}
C {lab_pin.sym} 1320 180 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 150 0 0 {name=l71 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1320 150 0 1 {name=l72 sig_type=std_logic lab=VSS}
