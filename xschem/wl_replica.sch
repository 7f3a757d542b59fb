v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
wl_replica.sch  replica word line for sense timing
------------------------------------------------------------------} 0 -760 0 0 0.3 0.3 {}
T {wldrv copy on WLON with both address
inputs tied high. NAND3 up 0.8 on the
address inputs and 1.2 on WLON, down 0.6
on WLON and 2.6 on the others, driver
5.0/3.0, so that RWL rises and falls
with the selected word line} 80 -700 0 0 0.2 0.2 {}
T {16 access gates 0.20/0.13 tied to VSS, so
each inverts like an access device into a
stored 0 and stands for the two gates of a
cell. 42 um of word line at 0.2 fF/um} 880 -700 0 0 0.2 0.2 {}
C {ipin.sym} 40 -620 0 0 {name=p1 lab=WLON}
C {opin.sym} 200 -620 0 0 {name=p2 lab=RWL}
C {iopin.sym} 40 -590 0 0 {name=p3 lab=VDD}
C {iopin.sym} 40 -560 0 0 {name=p4 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=MPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -450 0 1 {name=l2001 lab=VDD}
C {lab_pin.sym} 80 -420 0 0 {name=l2002 lab=VDD}
C {lab_pin.sym} 120 -390 0 1 {name=l2003 lab=nsel}
C {lab_pin.sym} 120 -420 0 1 {name=l2004 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=MPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=l2005 lab=VDD}
C {lab_pin.sym} 280 -420 0 0 {name=l2006 lab=VDD}
C {lab_pin.sym} 320 -390 0 1 {name=l2007 lab=nsel}
C {lab_pin.sym} 320 -420 0 1 {name=l2008 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -420 0 0 {name=MPK l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -450 0 1 {name=l2009 lab=VDD}
C {lab_pin.sym} 480 -420 0 0 {name=l2010 lab=WLON}
C {lab_pin.sym} 520 -390 0 1 {name=l2011 lab=nsel}
C {lab_pin.sym} 520 -420 0 1 {name=l2012 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MNK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l2013 lab=nsel}
C {lab_pin.sym} 80 -300 0 0 {name=l2014 lab=WLON}
C {lab_pin.sym} 120 -270 0 1 {name=l2015 lab=top}
C {lab_pin.sym} 120 -300 0 1 {name=l2016 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=MNA l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l2017 lab=top}
C {lab_pin.sym} 80 -180 0 0 {name=l2018 lab=VDD}
C {lab_pin.sym} 120 -150 0 1 {name=l2019 lab=stack}
C {lab_pin.sym} 120 -180 0 1 {name=l2020 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MNB l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l2021 lab=stack}
C {lab_pin.sym} 80 -60 0 0 {name=l2022 lab=VDD}
C {lab_pin.sym} 120 -30 0 1 {name=l2023 lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l2024 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -420 0 0 {name=MPD l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -450 0 1 {name=l2025 lab=VDD}
C {lab_pin.sym} 680 -420 0 0 {name=l2026 lab=nsel}
C {lab_pin.sym} 720 -390 0 1 {name=l2027 lab=RWL}
C {lab_pin.sym} 720 -420 0 1 {name=l2028 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -260 0 0 {name=MND l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -290 0 1 {name=l2029 lab=RWL}
C {lab_pin.sym} 680 -260 0 0 {name=l2030 lab=nsel}
C {lab_pin.sym} 720 -230 0 1 {name=l2031 lab=VSS}
C {lab_pin.sym} 720 -260 0 1 {name=l2032 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -260 0 0 {name=MACC l=0.13u w=0.20u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l2033 lab=VSS}
C {lab_pin.sym} 880 -260 0 0 {name=l2034 lab=RWL}
C {lab_pin.sym} 920 -230 0 1 {name=l2035 lab=VSS}
C {lab_pin.sym} 920 -260 0 1 {name=l2036 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -340 0 0 {name=CRWL model=cparasitic C=8.3f spiceprefix=X}
C {lab_pin.sym} 1100 -370 0 1 {name=l2037 lab=RWL}
C {lab_pin.sym} 1100 -310 0 1 {name=l2038 lab=VSS}
