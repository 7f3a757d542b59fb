v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
precharge.sch  bit-line precharge and equalizer
------------------------------------------------------------------} 0 -460 0 0 0.3 0.3 {}
T {precharge 0.4/0.13
a write's full swing is back
within 5 mV 1.7 ns after PRE_N
at slow, before the next read;
1.0 um did it in 1.1 ns} 40 -140 0 0 0.2 0.2 {}
T {equalizer 0.4/0.13
evens out what the
two precharge leave;
0.3 crowds its contacts' Metal1} 440 -140 0 0 0.2 0.2 {}
C {iopin.sym} 40 -380 0 0 {name=p1 lab=BL}
C {iopin.sym} 40 -350 0 0 {name=p2 lab=BLB}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} 40 -290 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPBL
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -170 0 1 {name=l2 sig_type=std_logic lab=BL}
C {lab_pin.sym} 80 -200 0 0 {name=l3 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPBLB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -170 0 1 {name=l6 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 280 -200 0 0 {name=l7 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 320 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPEQ
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -230 0 1 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 520 -170 0 1 {name=l10 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 480 -200 0 0 {name=l11 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 520 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
