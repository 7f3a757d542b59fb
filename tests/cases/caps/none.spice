* no capacitor at all
.subckt none a VSS
X0 a a VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
