* Y = A[0] AND A[1]: a nand and an inverter, with a bus, a continuation
* line and a generate-block instance name
.SUBCKT small A[0] A[1]
+ Y
X_1_ n1 A[0] A[1] VDD VSS cell_nand
Xd[0].drv Y n1 VDD VSS cell_inv
.ENDS
