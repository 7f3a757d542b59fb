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
T {O1/O2 precharge 0.8/0.13: it also
recharges INT and the tail through the
latch. 0.5 beside the 6.0 um latch NMOS
left the losing output 0.11 V low at the
next firing at ss 105 C} 160 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPO1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l900 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l901 lab=SAE}
C {lab_pin.sym} 320 -170 0 1 {name=l902 lab=O1}
C {lab_pin.sym} 320 -200 0 1 {name=l903 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPO2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l904 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l905 lab=SAE}
C {lab_pin.sym} 920 -170 0 1 {name=l906 lab=O2}
C {lab_pin.sym} 920 -200 0 1 {name=l907 lab=VDD}
T {latch PMOS 3.0/0.3, NMOS 4.0/0.5.
NMOS 6.0 cost about 15% more energy
a read; 2.0 raised the offset sigma
by a third at fast} 460 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPL1 l=0.3u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l908 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l909 lab=O2}
C {lab_pin.sym} 520 -170 0 1 {name=l910 lab=O1}
C {lab_pin.sym} 520 -200 0 1 {name=l911 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPL2 l=0.3u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l912 lab=VDD}
C {lab_pin.sym} 680 -200 0 0 {name=l913 lab=O1}
C {lab_pin.sym} 720 -170 0 1 {name=l914 lab=O2}
C {lab_pin.sym} 720 -200 0 1 {name=l915 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=MNL1 l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=l916 lab=O1}
C {lab_pin.sym} 480 -50 0 0 {name=l917 lab=O2}
C {lab_pin.sym} 520 -20 0 1 {name=l918 lab=INT1}
C {lab_pin.sym} 520 -50 0 1 {name=l919 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=MNL2 l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l920 lab=O2}
C {lab_pin.sym} 680 -50 0 0 {name=l921 lab=O1}
C {lab_pin.sym} 720 -20 0 1 {name=l922 lab=INT2}
C {lab_pin.sym} 720 -50 0 1 {name=l923 lab=VSS}
T {input pair 6.0/0.4 = 2.4 um2,
sigma Vt 2.5 mV each} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN1 l=0.4u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l924 lab=INT1}
C {lab_pin.sym} 480 100 0 0 {name=l925 lab=SBL}
C {lab_pin.sym} 520 130 0 1 {name=l926 lab=TAIL}
C {lab_pin.sym} 520 100 0 1 {name=l927 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN2 l=0.4u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l928 lab=INT2}
C {lab_pin.sym} 680 100 0 0 {name=l929 lab=SBLB}
C {lab_pin.sym} 720 130 0 1 {name=l930 lab=TAIL}
C {lab_pin.sym} 720 100 0 1 {name=l931 lab=VSS}
T {split tail: 0.3/0.13 on SAE turns the pair
on slowly, so the lines resupply its gate
charge and the pair, not the latch,
sets the first current difference. The
3.0/0.13 tail follows two inverters later} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l932 lab=TAIL}
C {lab_pin.sym} 580 250 0 0 {name=l933 lab=SAE}
C {lab_pin.sym} 620 280 0 1 {name=l934 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l935 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MNT2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l936 lab=TAIL}
C {lab_pin.sym} 780 250 0 0 {name=l937 lab=sae_d}
C {lab_pin.sym} 820 280 0 1 {name=l938 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l939 lab=VSS}
T {delay pair 0.3/0.15 with the firing
edges on 0.4 um length: the small tail
runs alone about 100 ps at typ. At
minimum length the share kept through
firing fell to 0.65 at fast} 1060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 250 0 0 {name=MID1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l940 lab=VDD}
C {lab_pin.sym} 1080 250 0 0 {name=l941 lab=SAE}
C {lab_pin.sym} 1120 280 0 1 {name=l942 lab=sae_n}
C {lab_pin.sym} 1120 250 0 1 {name=l943 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MID1N l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l944 lab=sae_n}
C {lab_pin.sym} 1080 400 0 0 {name=l945 lab=SAE}
C {lab_pin.sym} 1120 430 0 1 {name=l946 lab=VSS}
C {lab_pin.sym} 1120 400 0 1 {name=l947 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 250 0 0 {name=MID2P l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l948 lab=VDD}
C {lab_pin.sym} 1280 250 0 0 {name=l949 lab=sae_n}
C {lab_pin.sym} 1320 280 0 1 {name=l950 lab=sae_d}
C {lab_pin.sym} 1320 250 0 1 {name=l951 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MID2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l952 lab=sae_d}
C {lab_pin.sym} 1280 400 0 0 {name=l953 lab=sae_n}
C {lab_pin.sym} 1320 430 0 1 {name=l954 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l955 lab=VSS}
T {stabilizers 1.0/0.13
minimum length for the most
subthreshold current, width
kept small so INT1/INT2
stay light} 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 50 0 0 {name=MPS1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l956 lab=SBLB}
C {lab_pin.sym} 280 50 0 0 {name=l957 lab=SBL}
C {lab_pin.sym} 320 80 0 1 {name=l958 lab=INT1}
C {lab_pin.sym} 320 50 0 1 {name=l959 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 50 0 0 {name=MPS2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=l960 lab=SBL}
C {lab_pin.sym} 880 50 0 0 {name=l961 lab=SBLB}
C {lab_pin.sym} 920 80 0 1 {name=l962 lab=INT2}
C {lab_pin.sym} 920 50 0 1 {name=l963 lab=VDD}
T {input precharge 0.5/0.13
the read pass is off during
precharge, so SBL/SBLB need
their own} 1060 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MPI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l964 lab=VDD}
C {lab_pin.sym} 1080 -200 0 0 {name=l965 lab=PRE_N}
C {lab_pin.sym} 1120 -170 0 1 {name=l966 lab=SBL}
C {lab_pin.sym} 1120 -200 0 1 {name=l967 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MPI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l968 lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l969 lab=PRE_N}
C {lab_pin.sym} 1320 -170 0 1 {name=l970 lab=SBLB}
C {lab_pin.sym} 1320 -200 0 1 {name=l971 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPIE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l972 lab=SBL}
C {lab_pin.sym} 1480 -200 0 0 {name=l973 lab=PRE_N}
C {lab_pin.sym} 1520 -170 0 1 {name=l974 lab=SBLB}
C {lab_pin.sym} 1520 -200 0 1 {name=l975 lab=VDD}
T {output inverters 0.4/1.0, skewed low.
O1 and O2 both dip to about 0.55 V
before the latch splits them; a
balanced inverter let the losing
output pulse to 1.2 V at fast} 1060 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 50 0 0 {name=MPSO l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 20 0 1 {name=l976 lab=VDD}
C {lab_pin.sym} 1680 50 0 0 {name=l977 lab=O1}
C {lab_pin.sym} 1720 80 0 1 {name=l978 lab=SO}
C {lab_pin.sym} 1720 50 0 1 {name=l979 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MNSO l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=l980 lab=SO}
C {lab_pin.sym} 1680 150 0 0 {name=l981 lab=O1}
C {lab_pin.sym} 1720 180 0 1 {name=l982 lab=VSS}
C {lab_pin.sym} 1720 150 0 1 {name=l983 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 50 0 0 {name=MPSOB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 20 0 1 {name=l984 lab=VDD}
C {lab_pin.sym} 1880 50 0 0 {name=l985 lab=O2}
C {lab_pin.sym} 1920 80 0 1 {name=l986 lab=SOB}
C {lab_pin.sym} 1920 50 0 1 {name=l987 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 150 0 0 {name=MNSOB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 120 0 1 {name=l988 lab=SOB}
C {lab_pin.sym} 1880 150 0 0 {name=l989 lab=O2}
C {lab_pin.sym} 1920 180 0 1 {name=l990 lab=VSS}
C {lab_pin.sym} 1920 150 0 1 {name=l991 lab=VSS}
