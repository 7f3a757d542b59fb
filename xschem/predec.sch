v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
predec.sch  static two-to-four predecoder
------------------------------------------------------------------} 0 -1060 0 0 0.3 0.3 {}
T {address inverters 1.2/0.6
into two NAND2 inputs each} 4080 -780 0 0 0.2 0.2 {}
T {NAND2 pull-down 2.0 each} 80 -40 0 0 0.2 0.2 {}
T {NAND2 pull-up 0.8 each, so that a
deselected line falls before WLON rises} 80 -720 0 0 0.2 0.2 {}
T {line driver 5.0/1.0 into four wldrv inputs
and 51 um of line (about 35 fF)} 680 -720 0 0 0.2 0.2 {}
C {ipin.sym} 40 -980 0 0 {name=p1 lab=A0}
C {ipin.sym} 40 -950 0 0 {name=p2 lab=A1}
C {opin.sym} 200 -980 0 0 {name=p4 lab=Y0}
C {opin.sym} 200 -950 0 0 {name=p5 lab=Y1}
C {opin.sym} 200 -920 0 0 {name=p6 lab=Y2}
C {opin.sym} 200 -890 0 0 {name=p7 lab=Y3}
C {iopin.sym} 40 -860 0 0 {name=p8 lab=VDD}
C {iopin.sym} 40 -830 0 0 {name=p9 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -600 0 0 {name=MPI0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 4080 -600 0 0 {name=l2 lab=A0}
C {lab_pin.sym} 4120 -570 0 1 {name=l3 lab=a0b}
C {lab_pin.sym} 4120 -600 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -400 0 0 {name=MNI0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -430 0 1 {name=l5 lab=a0b}
C {lab_pin.sym} 4080 -400 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 4120 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 4120 -400 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -600 0 0 {name=MPI1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -630 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 4380 -600 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 4420 -570 0 1 {name=l11 lab=a1b}
C {lab_pin.sym} 4420 -600 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -400 0 0 {name=MNI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -430 0 1 {name=l13 lab=a1b}
C {lab_pin.sym} 4380 -400 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 4420 -370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 4420 -400 0 1 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MP01 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 280 -600 0 0 {name=l25 lab=a1b}
C {lab_pin.sym} 320 -570 0 1 {name=l26 lab=n0}
C {lab_pin.sym} 320 -600 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MP00 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 480 -600 0 0 {name=l29 lab=a0b}
C {lab_pin.sym} 520 -570 0 1 {name=l30 lab=n0}
C {lab_pin.sym} 520 -600 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 0 {name=MN01 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l36 lab=n0}
C {lab_pin.sym} 80 -250 0 0 {name=l37 lab=a1b}
C {lab_pin.sym} 120 -220 0 1 {name=l38 lab=s00}
C {lab_pin.sym} 120 -250 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MN00 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l40 lab=s00}
C {lab_pin.sym} 80 -100 0 0 {name=l41 lab=a0b}
C {lab_pin.sym} 120 -70 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MP0Y l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 680 -600 0 0 {name=l45 lab=n0}
C {lab_pin.sym} 720 -570 0 1 {name=l46 lab=Y0}
C {lab_pin.sym} 720 -600 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=MN0Y l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l48 lab=Y0}
C {lab_pin.sym} 680 -400 0 0 {name=l49 lab=n0}
C {lab_pin.sym} 720 -370 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 720 -400 0 1 {name=l51 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MP11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1280 -600 0 0 {name=l65 lab=a1b}
C {lab_pin.sym} 1320 -570 0 1 {name=l66 lab=n1}
C {lab_pin.sym} 1320 -600 0 1 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MP10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1480 -600 0 0 {name=l69 lab=A0}
C {lab_pin.sym} 1520 -570 0 1 {name=l70 lab=n1}
C {lab_pin.sym} 1520 -600 0 1 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=MN11 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l76 lab=n1}
C {lab_pin.sym} 1080 -250 0 0 {name=l77 lab=a1b}
C {lab_pin.sym} 1120 -220 0 1 {name=l78 lab=s10}
C {lab_pin.sym} 1120 -250 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MN10 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l80 lab=s10}
C {lab_pin.sym} 1080 -100 0 0 {name=l81 lab=A0}
C {lab_pin.sym} 1120 -70 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=MP1Y l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1680 -600 0 0 {name=l85 lab=n1}
C {lab_pin.sym} 1720 -570 0 1 {name=l86 lab=Y1}
C {lab_pin.sym} 1720 -600 0 1 {name=l87 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -400 0 0 {name=MN1Y l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l88 lab=Y1}
C {lab_pin.sym} 1680 -400 0 0 {name=l89 lab=n1}
C {lab_pin.sym} 1720 -370 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1720 -400 0 1 {name=l91 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -600 0 0 {name=MP21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -630 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 2280 -600 0 0 {name=l105 lab=A1}
C {lab_pin.sym} 2320 -570 0 1 {name=l106 lab=n2}
C {lab_pin.sym} 2320 -600 0 1 {name=l107 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -600 0 0 {name=MP20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -630 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 2480 -600 0 0 {name=l109 lab=a0b}
C {lab_pin.sym} 2520 -570 0 1 {name=l110 lab=n2}
C {lab_pin.sym} 2520 -600 0 1 {name=l111 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -250 0 0 {name=MN21 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -280 0 1 {name=l116 lab=n2}
C {lab_pin.sym} 2080 -250 0 0 {name=l117 lab=A1}
C {lab_pin.sym} 2120 -220 0 1 {name=l118 lab=s20}
C {lab_pin.sym} 2120 -250 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MN20 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l120 lab=s20}
C {lab_pin.sym} 2080 -100 0 0 {name=l121 lab=a0b}
C {lab_pin.sym} 2120 -70 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 2120 -100 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -600 0 0 {name=MP2Y l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 2680 -600 0 0 {name=l125 lab=n2}
C {lab_pin.sym} 2720 -570 0 1 {name=l126 lab=Y2}
C {lab_pin.sym} 2720 -600 0 1 {name=l127 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -400 0 0 {name=MN2Y l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 1 {name=l128 lab=Y2}
C {lab_pin.sym} 2680 -400 0 0 {name=l129 lab=n2}
C {lab_pin.sym} 2720 -370 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 2720 -400 0 1 {name=l131 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -600 0 0 {name=MP31 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -630 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 3280 -600 0 0 {name=l145 lab=A1}
C {lab_pin.sym} 3320 -570 0 1 {name=l146 lab=n3}
C {lab_pin.sym} 3320 -600 0 1 {name=l147 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -600 0 0 {name=MP30 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -630 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 3480 -600 0 0 {name=l149 lab=A0}
C {lab_pin.sym} 3520 -570 0 1 {name=l150 lab=n3}
C {lab_pin.sym} 3520 -600 0 1 {name=l151 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -250 0 0 {name=MN31 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -280 0 1 {name=l156 lab=n3}
C {lab_pin.sym} 3080 -250 0 0 {name=l157 lab=A1}
C {lab_pin.sym} 3120 -220 0 1 {name=l158 lab=s30}
C {lab_pin.sym} 3120 -250 0 1 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -100 0 0 {name=MN30 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -130 0 1 {name=l160 lab=s30}
C {lab_pin.sym} 3080 -100 0 0 {name=l161 lab=A0}
C {lab_pin.sym} 3120 -70 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 3120 -100 0 1 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -600 0 0 {name=MP3Y l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -630 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 3680 -600 0 0 {name=l165 lab=n3}
C {lab_pin.sym} 3720 -570 0 1 {name=l166 lab=Y3}
C {lab_pin.sym} 3720 -600 0 1 {name=l167 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -400 0 0 {name=MN3Y l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -430 0 1 {name=l168 lab=Y3}
C {lab_pin.sym} 3680 -400 0 0 {name=l169 lab=n3}
C {lab_pin.sym} 3720 -370 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 3720 -400 0 1 {name=l171 lab=VSS}
