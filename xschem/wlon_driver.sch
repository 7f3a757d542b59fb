v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
wlon_driver.sch  word-line enable from ACTIVE and the chain
------------------------------------------------------------------} 0 -760 0 0 0.3 0.3 {}
T {write level from RD, static
in an access, 0.4/0.3} 80 -700 0 0 0.2 0.2 {}
T {WLON rises with ACTIVE. A read ends it
from the chain's stage before SAE, a
write from the write tap. Pull-down 2.5
each in series, ACTIVE on top since it
arrives last} 480 -700 0 0 0.2 0.2 {}
T {read end 7.0 and 7.0 in series, so the
gate turns near half VDD on the slow
edge of SAE_EARLY_N, with the static
write device at VDD. ACTIVE and write
tap pull-ups 1.0} 1080 -700 0 0 0.2 0.2 {}
T {driver 6.0/5.0 into 16 wldrv inputs,
the replica's copy and 51 um of Metal2,
about 60 fF} 1680 -700 0 0 0.2 0.2 {}
C {ipin.sym} 40 -620 0 0 {name=p1 lab=ACTIVE}
C {ipin.sym} 40 -590 0 0 {name=p2 lab=RD}
C {ipin.sym} 40 -560 0 0 {name=p3 lab=SAE_EARLY_N}
C {ipin.sym} 40 -530 0 0 {name=p4 lab=WRITE_TAP_N}
C {opin.sym} 200 -620 0 0 {name=p5 lab=WLON}
C {iopin.sym} 200 -590 0 0 {name=p6 lab=VDD}
C {iopin.sym} 200 -560 0 0 {name=p7 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=MPW l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -450 0 1 {name=l2039 lab=VDD}
C {lab_pin.sym} 80 -420 0 0 {name=l2040 lab=RD}
C {lab_pin.sym} 120 -390 0 1 {name=l2041 lab=write}
C {lab_pin.sym} 120 -420 0 1 {name=l2042 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -260 0 0 {name=MNW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -290 0 1 {name=l2043 lab=write}
C {lab_pin.sym} 80 -260 0 0 {name=l2044 lab=RD}
C {lab_pin.sym} 120 -230 0 1 {name=l2045 lab=VSS}
C {lab_pin.sym} 120 -260 0 1 {name=l2046 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MNA l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l2047 lab=wlon_n}
C {lab_pin.sym} 480 -300 0 0 {name=l2048 lab=ACTIVE}
C {lab_pin.sym} 520 -270 0 1 {name=l2049 lab=read_end}
C {lab_pin.sym} 520 -300 0 1 {name=l2050 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -180 0 0 {name=MNE l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -210 0 1 {name=l2051 lab=read_end}
C {lab_pin.sym} 480 -180 0 0 {name=l2052 lab=SAE_EARLY_N}
C {lab_pin.sym} 520 -150 0 1 {name=l2053 lab=write_end}
C {lab_pin.sym} 520 -180 0 1 {name=l2054 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=MNR l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 1 {name=l2055 lab=read_end}
C {lab_pin.sym} 680 -180 0 0 {name=l2056 lab=write}
C {lab_pin.sym} 720 -150 0 1 {name=l2057 lab=write_end}
C {lab_pin.sym} 720 -180 0 1 {name=l2058 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=MNT l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l2059 lab=write_end}
C {lab_pin.sym} 480 -60 0 0 {name=l2060 lab=WRITE_TAP_N}
C {lab_pin.sym} 520 -30 0 1 {name=l2061 lab=VSS}
C {lab_pin.sym} 520 -60 0 1 {name=l2062 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -420 0 0 {name=MPA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -450 0 1 {name=l2063 lab=VDD}
C {lab_pin.sym} 480 -420 0 0 {name=l2064 lab=ACTIVE}
C {lab_pin.sym} 520 -390 0 1 {name=l2065 lab=wlon_n}
C {lab_pin.sym} 520 -420 0 1 {name=l2066 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -420 0 0 {name=MPT l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -450 0 1 {name=l2067 lab=VDD}
C {lab_pin.sym} 680 -420 0 0 {name=l2068 lab=WRITE_TAP_N}
C {lab_pin.sym} 720 -390 0 1 {name=l2069 lab=wlon_n}
C {lab_pin.sym} 720 -420 0 1 {name=l2070 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -540 0 0 {name=MPR l=0.13u w=7.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -570 0 1 {name=l2071 lab=VDD}
C {lab_pin.sym} 1080 -540 0 0 {name=l2072 lab=write}
C {lab_pin.sym} 1120 -510 0 1 {name=l2073 lab=read_mid}
C {lab_pin.sym} 1120 -540 0 1 {name=l2074 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -420 0 0 {name=MPE l=0.13u w=7.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -450 0 1 {name=l2075 lab=read_mid}
C {lab_pin.sym} 1080 -420 0 0 {name=l2076 lab=SAE_EARLY_N}
C {lab_pin.sym} 1120 -390 0 1 {name=l2077 lab=wlon_n}
C {lab_pin.sym} 1120 -420 0 1 {name=l2078 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -420 0 0 {name=MPO l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -450 0 1 {name=l2079 lab=VDD}
C {lab_pin.sym} 1680 -420 0 0 {name=l2080 lab=wlon_n}
C {lab_pin.sym} 1720 -390 0 1 {name=l2081 lab=WLON}
C {lab_pin.sym} 1720 -420 0 1 {name=l2082 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -260 0 0 {name=MNO l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -290 0 1 {name=l2083 lab=WLON}
C {lab_pin.sym} 1680 -260 0 0 {name=l2084 lab=wlon_n}
C {lab_pin.sym} 1720 -230 0 1 {name=l2085 lab=VSS}
C {lab_pin.sym} 1720 -260 0 1 {name=l2086 lab=VSS}
