* a routed block whose two outputs are one net, so that write_cdl leaves one
* port joined to nothing; written for the converter's tests
.SUBCKT top a q r VDD VSS
X_1_ q a VDD VSS sg13g2_inv_1
.ENDS top
