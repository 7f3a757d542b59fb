.SUBCKT small A[0] A[1] Y
X_1_ Y A[0] VDD VSS cell_odd
.ENDS
