* Two cells in CDL pin order (output first), written for the tests of
* scripts/cdl_to_spice.tcl. They are not kit cells.
.SUBCKT cell_nand Y A B VDD VSS
.ENDS
.SUBCKT cell_inv Y A
+ VDD VSS
.ENDS
.SUBCKT cell_odd Y A VDD VSS
.ENDS
