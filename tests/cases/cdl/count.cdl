.SUBCKT small A[0] A[1] Y
X_1_ n1 A[0] VDD VSS cell_nand
.ENDS
