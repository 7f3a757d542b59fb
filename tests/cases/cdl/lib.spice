* The same cells in SPICE pin order (inputs first); cell_odd names a pin
* that its CDL view does not have.
.subckt cell_nand A B Y VDD VSS
.ends
.subckt cell_inv A Y VDD VSS
.ends
.subckt cell_odd Z A VDD VSS
.ends
