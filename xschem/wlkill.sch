v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
wlkill.sch  word-line end at amplifier firing
------------------------------------------------------------------} 0 -560 0 0 0.3 0.3 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=SAE}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=RD}
C {opin.sym} 200 -480 0 0 {name=p3 lab=WLON}
C {iopin.sym} 40 -420 0 0 {name=p8 lab=VDD}
C {iopin.sym} 40 -390 0 0 {name=p9 lab=VSS}
T {NAND of SAE and RD, in step with the
firing gate. Pull-down 6.0 in series into
16 kill devices (2.6 each), 16 row
pull-ups (1.2 each) and 51 um of line,
about 70 fF} 80 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=MPK1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l904 lab=VDD}
C {lab_pin.sym} 80 -160 0 0 {name=l905 lab=SAE}
C {lab_pin.sym} 120 -130 0 1 {name=l906 lab=WLON}
C {lab_pin.sym} 120 -160 0 1 {name=l907 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=MPK2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l908 lab=VDD}
C {lab_pin.sym} 280 -160 0 0 {name=l909 lab=RD}
C {lab_pin.sym} 320 -130 0 1 {name=l910 lab=WLON}
C {lab_pin.sym} 320 -160 0 1 {name=l911 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNK1 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l912 lab=WLON}
C {lab_pin.sym} 80 0 0 0 {name=l913 lab=SAE}
C {lab_pin.sym} 120 30 0 1 {name=l914 lab=kill_mid}
C {lab_pin.sym} 120 0 0 1 {name=l915 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MNK2 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l916 lab=kill_mid}
C {lab_pin.sym} 80 120 0 0 {name=l917 lab=RD}
C {lab_pin.sym} 120 150 0 1 {name=l918 lab=VSS}
C {lab_pin.sym} 120 120 0 1 {name=l919 lab=VSS}
