* a capacitor whose value is no number
.subckt garbled a VSS
Cw0 a VSS two
.ends
