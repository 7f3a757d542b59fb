v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
sae_chain.sch  sense-enable delay chain loaded like a bit-line
------------------------------------------------------------------} 0 -900 0 0 0.3 0.3 {}
T {In the loaded stages the falling edge is
an NMOS discharging access junctions and
wire, so it follows the cell current.
First stage 1.1 down into 6 drains,
3 fF, the SAE driver, the WDONE gate
and the WLON driver's read end sets T_SE
for a weakest 123 mV of 64 at sf with the
extracted slice's wire loads. Pull-up 1.2 in series with the
hold PMOS 1.2 on ACTIVE, so that SAE
stays high once fired until ACTIVE
falls, whatever RWL does} 80 -760 0 0 0.2 0.2 {}
T {write-tap loads of a whole bit-line,
16 access drains 0.20/0.13 and 51 um
of Metal2 at 0.2 fF/um, on 1.2/0.3} 680 -40 0 0 0.2 0.2 {}
T {inverter 0.6/0.3
between loaded stages} 980 -600 0 0 0.2 0.2 {}
T {SAE driver 2.4/1.0 sharpens the slow
first-stage edge for the firing gate,
the write tap and the control} 480 -700 0 0 0.2 0.2 {}
T {write tap: two more loaded pairs
so the write pulse outlasts a flip at sf.
The first is a NAND with the write level
(0.6 and 0.6 down, 0.3 up on the write
level), so the tap is still on reads.
PMOS 0.3 holds the stack node high on
reads. Left floating there, it failed
the operating point of one bl_diff
sample in 64 at sf} 1280 -700 0 0 0.2 0.2 {}
C {ipin.sym} 40 -680 0 0 {name=p1 lab=RWL}
C {ipin.sym} 40 -560 0 0 {name=p8 lab=ACTIVE}
C {ipin.sym} 40 -590 0 0 {name=p6 lab=RD}
C {opin.sym} 200 -590 0 0 {name=p9 lab=SAE_EARLY_N}
C {opin.sym} 200 -620 0 0 {name=p7 lab=SAE}
C {opin.sym} 200 -680 0 0 {name=p2 lab=SAE_RD}
C {opin.sym} 200 -560 0 0 {name=p10 lab=WRITE_TAP_N}
C {opin.sym} 200 -650 0 0 {name=p3 lab=WDONE}
C {iopin.sym} 40 -650 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -620 0 0 {name=p5 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l1 lab=held}
C {lab_pin.sym} 80 -500 0 0 {name=l2 lab=RWL}
C {lab_pin.sym} 120 -470 0 1 {name=l3 lab=SAE_EARLY_N}
C {lab_pin.sym} 120 -500 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -340 0 0 {name=MN1 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -370 0 1 {name=l5 lab=SAE_EARLY_N}
C {lab_pin.sym} 80 -340 0 0 {name=l6 lab=RWL}
C {lab_pin.sym} 120 -310 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -340 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=MJ1 l=0.13u w=0.20u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l9 lab=SAE_EARLY_N}
C {lab_pin.sym} 80 -180 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 120 -150 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 -180 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 -180 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 240 -210 0 1 {name=l13 lab=SAE_EARLY_N}
C {lab_pin.sym} 240 -150 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MP2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 480 -500 0 0 {name=l16 lab=SAE_EARLY_N}
C {lab_pin.sym} 520 -470 0 1 {name=l17 lab=SAE}
C {lab_pin.sym} 520 -500 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -340 0 0 {name=MN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -370 0 1 {name=l19 lab=SAE}
C {lab_pin.sym} 480 -340 0 0 {name=l20 lab=SAE_EARLY_N}
C {lab_pin.sym} 520 -310 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 520 -340 0 1 {name=l22 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 680 -500 0 0 {name=l24 lab=SAE}
C {lab_pin.sym} 720 -470 0 1 {name=l25 lab=c3}
C {lab_pin.sym} 720 -500 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -340 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l27 lab=c3}
C {lab_pin.sym} 680 -340 0 0 {name=l28 lab=SAE}
C {lab_pin.sym} 720 -310 0 1 {name=l29 lab=tap_mid}
C {lab_pin.sym} 720 -340 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=MJ3 l=0.13u w=0.20u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 1 {name=l31 lab=c3}
C {lab_pin.sym} 680 -180 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 720 -150 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 720 -180 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 -180 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 -210 0 1 {name=l35 lab=c3}
C {lab_pin.sym} 840 -150 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 980 -500 0 0 {name=l38 lab=c3}
C {lab_pin.sym} 1020 -470 0 1 {name=l39 lab=c4}
C {lab_pin.sym} 1020 -500 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -340 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l41 lab=c4}
C {lab_pin.sym} 980 -340 0 0 {name=l42 lab=c3}
C {lab_pin.sym} 1020 -310 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 -340 0 1 {name=l44 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=MP5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1280 -500 0 0 {name=l46 lab=c4}
C {lab_pin.sym} 1320 -470 0 1 {name=l47 lab=WRITE_TAP_N}
C {lab_pin.sym} 1320 -500 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -340 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 1 {name=l49 lab=WRITE_TAP_N}
C {lab_pin.sym} 1280 -340 0 0 {name=l50 lab=c4}
C {lab_pin.sym} 1320 -310 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1320 -340 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=MJ5 l=0.13u w=0.20u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 1 {name=l53 lab=WRITE_TAP_N}
C {lab_pin.sym} 1280 -180 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1320 -150 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 -180 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 -180 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1440 -210 0 1 {name=l57 lab=WRITE_TAP_N}
C {lab_pin.sym} 1440 -150 0 1 {name=l58 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -560 0 0 {name=MP7 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -590 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2180 -560 0 0 {name=l90 lab=SAE_EARLY_N}
C {lab_pin.sym} 2220 -530 0 1 {name=l81 lab=wd_mid}
C {lab_pin.sym} 2220 -560 0 1 {name=l91 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -460 0 0 {name=MP6 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -490 0 1 {name=l92 lab=wd_mid}
C {lab_pin.sym} 2180 -460 0 0 {name=l82 lab=WRITE_TAP_N}
C {lab_pin.sym} 2220 -430 0 1 {name=l83 lab=WDONE}
C {lab_pin.sym} 2220 -460 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -340 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 1 {name=l85 lab=WDONE}
C {lab_pin.sym} 2180 -340 0 0 {name=l86 lab=WRITE_TAP_N}
C {lab_pin.sym} 2220 -310 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2220 -340 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -340 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 1 {name=l93 lab=WDONE}
C {lab_pin.sym} 2380 -340 0 0 {name=l94 lab=SAE_EARLY_N}
C {lab_pin.sym} 2420 -310 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2420 -340 0 1 {name=l96 lab=VSS}
T {WDONE driver, NOR of the write tap and
the first stage, series PMOS 2.4 and NMOS
0.5. WDONE falls one stage after ACTIVE
starts the chain's reset} 2100 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -560 0 0 {name=MPF1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -590 0 1 {name=l900 lab=VDD}
C {lab_pin.sym} 2680 -560 0 0 {name=l901 lab=SAE}
C {lab_pin.sym} 2720 -530 0 1 {name=l902 lab=fire_n}
C {lab_pin.sym} 2720 -560 0 1 {name=l903 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -560 0 0 {name=MPF2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -590 0 1 {name=l904 lab=VDD}
C {lab_pin.sym} 2880 -560 0 0 {name=l905 lab=RD}
C {lab_pin.sym} 2920 -530 0 1 {name=l906 lab=fire_n}
C {lab_pin.sym} 2920 -560 0 1 {name=l907 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -360 0 0 {name=MNF1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -390 0 1 {name=l908 lab=fire_n}
C {lab_pin.sym} 2680 -360 0 0 {name=l909 lab=SAE}
C {lab_pin.sym} 2720 -330 0 1 {name=l910 lab=fire_mid}
C {lab_pin.sym} 2720 -360 0 1 {name=l911 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -240 0 0 {name=MNF2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -270 0 1 {name=l912 lab=fire_mid}
C {lab_pin.sym} 2680 -240 0 0 {name=l913 lab=RD}
C {lab_pin.sym} 2720 -210 0 1 {name=l914 lab=VSS}
C {lab_pin.sym} 2720 -240 0 1 {name=l915 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -560 0 0 {name=MPD l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -590 0 1 {name=l916 lab=VDD}
C {lab_pin.sym} 3080 -560 0 0 {name=l917 lab=fire_n}
C {lab_pin.sym} 3120 -530 0 1 {name=l918 lab=SAE_RD}
C {lab_pin.sym} 3120 -560 0 1 {name=l919 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -360 0 0 {name=MND l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -390 0 1 {name=l920 lab=SAE_RD}
C {lab_pin.sym} 3080 -360 0 0 {name=l921 lab=fire_n}
C {lab_pin.sym} 3120 -330 0 1 {name=l922 lab=VSS}
C {lab_pin.sym} 3120 -360 0 1 {name=l923 lab=VSS}
T {read gate: NAND of SAE and RD, then the
driver 6.0/2.0 that fires the four tails
(35 fF of gates and wire). RD is static
through the access, on the bottom device} 2600 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -640 0 0 {name=MPH l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -670 0 1 {name=l2001 lab=VDD}
C {lab_pin.sym} 80 -640 0 0 {name=l2002 lab=ACTIVE}
C {lab_pin.sym} 120 -610 0 1 {name=l2003 lab=held}
C {lab_pin.sym} 120 -640 0 1 {name=l2004 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -360 0 0 {name=MN3W l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -390 0 1 {name=l2005 lab=tap_mid}
C {lab_pin.sym} 3580 -360 0 0 {name=l2006 lab=write}
C {lab_pin.sym} 3620 -330 0 1 {name=l2007 lab=VSS}
C {lab_pin.sym} 3620 -360 0 1 {name=l2008 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -560 0 0 {name=MP3W l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -590 0 1 {name=l2009 lab=VDD}
C {lab_pin.sym} 3580 -560 0 0 {name=l2010 lab=write}
C {lab_pin.sym} 3620 -530 0 1 {name=l2011 lab=c3}
C {lab_pin.sym} 3620 -560 0 1 {name=l2012 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -560 0 0 {name=MPW l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -590 0 1 {name=l2013 lab=VDD}
C {lab_pin.sym} 3380 -560 0 0 {name=l2014 lab=RD}
C {lab_pin.sym} 3420 -530 0 1 {name=l2015 lab=write}
C {lab_pin.sym} 3420 -560 0 1 {name=l2016 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -360 0 0 {name=MNW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -390 0 1 {name=l2017 lab=write}
C {lab_pin.sym} 3380 -360 0 0 {name=l2018 lab=RD}
C {lab_pin.sym} 3420 -330 0 1 {name=l2019 lab=VSS}
C {lab_pin.sym} 3420 -360 0 1 {name=l2020 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -560 0 0 {name=MP3M l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -590 0 1 {name=l3001 lab=VDD}
C {lab_pin.sym} 3780 -560 0 0 {name=l3002 lab=write}
C {lab_pin.sym} 3820 -530 0 1 {name=l3003 lab=tap_mid}
C {lab_pin.sym} 3820 -560 0 1 {name=l3004 lab=VDD}
T {write level from RD 0.4/0.3} 3380 -700 0 0 0.2 0.2 {}
