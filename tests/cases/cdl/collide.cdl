.SUBCKT small A[0] A[1] Y
X_1_ A1 A[0] A[1] VDD VSS cell_nand
X_2_ Y A1 VDD VSS cell_inv
.ENDS
