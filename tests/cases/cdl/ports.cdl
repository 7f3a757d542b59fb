.SUBCKT small A[0] A[1] Z
X_1_ Z A[0] A[1] VDD VSS cell_nand
.ENDS
