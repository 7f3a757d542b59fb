.SUBCKT big A[0] A[1] Y
X_1_ Y A[0] A[1] VDD VSS cell_nand
.ENDS
