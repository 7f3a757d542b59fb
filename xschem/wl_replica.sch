v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
wl_replica.sch  replica word line for sense timing
------------------------------------------------------------------} 0 -1160 0 0 0.3 0.3 {}
T {predecoder copy with EN on the top device
and the address inputs tied on. NAND3 up
0.8 on EN and 0.4 on the others, down 2.0
on EN and 4.0 on the others, driver 5.0/1.0} 80 -700 0 0 0.2 0.2 {}
T {predecoder line: 51 um of Metal2 at
0.2 fF/um plus three more wldrv inputs
(2.6 n and 0.8 p each, lumped)} 780 -700 0 0 0.2 0.2 {}
T {wldrv copy: NAND3 0.8 up, 2.6 down,
driver 5.0/1.2, with the kill pull-up
off and its kill device on} 1280 -700 0 0 0.2 0.2 {}
T {16 access gates 0.20/0.13 tied to VSS, so
each inverts like an access device into a
stored 0 and stands for the two gates of a
cell. 42 um of word line at 0.2 fF/um} 1880 -700 0 0 0.2 0.2 {}
C {ipin.sym} 40 -680 0 0 {name=p1 lab=EN}
C {opin.sym} 200 -680 0 0 {name=p2 lab=RWL}
C {iopin.sym} 40 -650 0 0 {name=p3 lab=VDD}
C {iopin.sym} 40 -620 0 0 {name=p4 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MPE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -500 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 -470 0 1 {name=l3 lab=npre}
C {lab_pin.sym} 120 -500 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -470 0 1 {name=l7 lab=npre}
C {lab_pin.sym} 320 -500 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MP0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -500 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 520 -470 0 1 {name=l11 lab=npre}
C {lab_pin.sym} 520 -500 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -340 0 0 {name=MNE l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -370 0 1 {name=l13 lab=npre}
C {lab_pin.sym} 80 -340 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 120 -310 0 1 {name=l15 lab=s1}
C {lab_pin.sym} 120 -340 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -220 0 0 {name=MN1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -250 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 80 -220 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 120 -190 0 1 {name=l19 lab=s0}
C {lab_pin.sym} 120 -220 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MN0 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l21 lab=s0}
C {lab_pin.sym} 80 -100 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=MPY l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 680 -500 0 0 {name=l26 lab=npre}
C {lab_pin.sym} 720 -470 0 1 {name=l27 lab=line}
C {lab_pin.sym} 720 -500 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -340 0 0 {name=MNY l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l29 lab=line}
C {lab_pin.sym} 680 -340 0 0 {name=l30 lab=npre}
C {lab_pin.sym} 720 -310 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 -340 0 1 {name=l32 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 820 -420 0 0 {name=CLINE model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 820 -450 0 1 {name=l33 lab=line}
C {lab_pin.sym} 820 -390 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -340 0 0 {name=MLN l=0.13u w=2.6u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 980 -340 0 0 {name=l36 lab=line}
C {lab_pin.sym} 1020 -310 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1020 -340 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MLP l=0.13u w=0.8u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 980 -500 0 0 {name=l40 lab=line}
C {lab_pin.sym} 1020 -470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 -500 0 1 {name=l42 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=MPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1280 -500 0 0 {name=l44 lab=line}
C {lab_pin.sym} 1320 -470 0 1 {name=l45 lab=nsel}
C {lab_pin.sym} 1320 -500 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=MPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1480 -500 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1520 -470 0 1 {name=l49 lab=nsel}
C {lab_pin.sym} 1520 -500 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -340 0 0 {name=MNA l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 1 {name=l51 lab=kill}
C {lab_pin.sym} 1280 -340 0 0 {name=l52 lab=line}
C {lab_pin.sym} 1320 -310 0 1 {name=l53 lab=stack}
C {lab_pin.sym} 1320 -340 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -220 0 0 {name=MNB l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -250 0 1 {name=l55 lab=stack}
C {lab_pin.sym} 1280 -220 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1320 -190 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1320 -220 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=MPD l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1680 -500 0 0 {name=l60 lab=nsel}
C {lab_pin.sym} 1720 -470 0 1 {name=l61 lab=RWL}
C {lab_pin.sym} 1720 -500 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -340 0 0 {name=MND l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 1 {name=l63 lab=RWL}
C {lab_pin.sym} 1680 -340 0 0 {name=l64 lab=nsel}
C {lab_pin.sym} 1720 -310 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1720 -340 0 1 {name=l66 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -340 0 0 {name=MACC l=0.13u w=0.20u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -370 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1880 -340 0 0 {name=l68 lab=RWL}
C {lab_pin.sym} 1920 -310 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1920 -340 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 -420 0 0 {name=CRWL model=cparasitic C=8.3f spiceprefix=X}
C {lab_pin.sym} 2100 -450 0 1 {name=l71 lab=RWL}
C {lab_pin.sym} 2100 -390 0 1 {name=l72 lab=VSS}

T {enable load: the other seven predecoder
NAND3 enables (2.0 n and 0.8 p each,
lumped) and 15 um of wire, so EN loads
its driver like WLEN} 80 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -840 0 0 {name=MEN l=0.13u w=2.0u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -870 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 80 -840 0 0 {name=l81 lab=EN}
C {lab_pin.sym} 120 -810 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 120 -840 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -840 0 0 {name=MEP l=0.13u w=0.8u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -870 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 280 -840 0 0 {name=l85 lab=EN}
C {lab_pin.sym} 320 -810 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 320 -840 0 1 {name=l87 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 460 -840 0 0 {name=CEN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 460 -870 0 1 {name=l88 lab=EN}
C {lab_pin.sym} 460 -810 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -1100 0 0 {name=MPK l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -1130 0 1 {name=l900 lab=VDD}
C {lab_pin.sym} 3680 -1100 0 0 {name=l901 lab=VDD}
C {lab_pin.sym} 3720 -1070 0 1 {name=l902 lab=nsel}
C {lab_pin.sym} 3720 -1100 0 1 {name=l903 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -820 0 0 {name=MNK l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -850 0 1 {name=l904 lab=nsel}
C {lab_pin.sym} 3480 -820 0 0 {name=l905 lab=VDD}
C {lab_pin.sym} 3520 -790 0 1 {name=l906 lab=kill}
C {lab_pin.sym} 3520 -820 0 1 {name=l907 lab=VSS}
