v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
sense_amp_plain.sch  current-latch amplifier without stabilizers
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
C {lab_pin.sym} 320 -230 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -170 0 1 {name=l74 sig_type=std_logic lab=O1}
C {lab_pin.sym} 280 -200 0 0 {name=l75 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 320 -200 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPO2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -170 0 1 {name=l78 sig_type=std_logic lab=O2}
C {lab_pin.sym} 880 -200 0 0 {name=l79 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 920 -200 0 1 {name=l80 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 520 -230 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -170 0 1 {name=l82 sig_type=std_logic lab=O1}
C {lab_pin.sym} 480 -200 0 0 {name=l83 sig_type=std_logic lab=O2}
C {lab_pin.sym} 520 -200 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPL2
l=0.2u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -230 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -170 0 1 {name=l86 sig_type=std_logic lab=O2}
C {lab_pin.sym} 680 -200 0 0 {name=l87 sig_type=std_logic lab=O1}
C {lab_pin.sym} 720 -200 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=MNL1
l=0.3u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -80 0 1 {name=l89 sig_type=std_logic lab=O1}
C {lab_pin.sym} 520 -20 0 1 {name=l90 sig_type=std_logic lab=INT1}
C {lab_pin.sym} 480 -50 0 0 {name=l91 sig_type=std_logic lab=O2}
C {lab_pin.sym} 520 -50 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=MNL2
l=0.3u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -80 0 1 {name=l93 sig_type=std_logic lab=O2}
C {lab_pin.sym} 720 -20 0 1 {name=l94 sig_type=std_logic lab=INT2}
C {lab_pin.sym} 680 -50 0 0 {name=l95 sig_type=std_logic lab=O1}
C {lab_pin.sym} 720 -50 0 1 {name=l96 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 520 70 0 1 {name=l97 sig_type=std_logic lab=INT1}
C {lab_pin.sym} 520 130 0 1 {name=l98 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 480 100 0 0 {name=l99 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 520 100 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN2
l=0.4u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 1 {name=l101 sig_type=std_logic lab=INT2}
C {lab_pin.sym} 720 130 0 1 {name=l102 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 680 100 0 0 {name=l103 sig_type=std_logic lab=SBLB}
C {lab_pin.sym} 720 100 0 1 {name=l104 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 620 220 0 1 {name=l105 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 280 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 250 0 0 {name=l107 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 620 250 0 1 {name=l108 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 1120 -230 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -170 0 1 {name=l110 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 1080 -200 0 0 {name=l111 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 1120 -200 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MPI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -230 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -170 0 1 {name=l114 sig_type=std_logic lab=SBLB}
C {lab_pin.sym} 1280 -200 0 0 {name=l115 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 1320 -200 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPIE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -230 0 1 {name=l117 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 1520 -170 0 1 {name=l118 sig_type=std_logic lab=SBLB}
C {lab_pin.sym} 1480 -200 0 0 {name=l119 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 1520 -200 0 1 {name=l120 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 1120 20 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 80 0 1 {name=l122 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1080 50 0 0 {name=l123 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1120 50 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=MNSO
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 120 0 1 {name=l125 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1120 180 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 150 0 0 {name=l127 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1120 150 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 50 0 0 {name=MPSOB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 20 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 80 0 1 {name=l130 sig_type=std_logic lab=SOB}
C {lab_pin.sym} 1280 50 0 0 {name=l131 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1320 50 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=MNSOB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 120 0 1 {name=l133 sig_type=std_logic lab=SOB}
C {lab_pin.sym} 1320 180 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 150 0 0 {name=l135 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1320 150 0 1 {name=l136 sig_type=std_logic lab=VSS}
