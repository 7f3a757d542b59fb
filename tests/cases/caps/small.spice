* three nets, one coupling capacitor
.subckt small a b VSS
Cw0 a b 1.5e-15
Cw1 a VSS 2f
Cw2 b VSS 0.25p
C3 b VSS 500a
X0 a b VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
