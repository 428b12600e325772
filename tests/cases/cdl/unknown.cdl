* a routed block with a cell that the masters do not define; written for the
* converter's tests
.SUBCKT top a q VDD VSS
X_1_ q a VDD VSS sg13g2_nand9_1
.ENDS top
