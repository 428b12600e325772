* a routed block in the form that openroad's write_cdl gives, written for the
* converter's tests
*.BUSDELIMITER [

.SUBCKT top a q[0] q[1] VDD VSS
X_1_ n\[0\] a VDD VSS sg13g2_inv_1
Xoutput1 q[0] n\[0\] VDD VSS sg13g2_buf_1
Xoutput2 q[1] n\[0\] VDD VSS
+ sg13g2_buf_1
.ENDS top
