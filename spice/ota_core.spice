* ota_core: both stages and the trim DAC

.subckt ota_core avdd vss inp inn nbias pbias pcas d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5
+ round roundb out pdb
xstage1 avdd vss inp inn nbias x out1 ota_stage1
xstage2 avdd vss out1 out nbias pdb ota_stage2
xdac avdd vss pbias pcas d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 round roundb x out1 trim_dac
.ends ota_core
