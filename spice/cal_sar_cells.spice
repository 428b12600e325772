* cal_sar_io as transistors: the routed cal_sar from the flow, in the pin order
* of the co-simulation cell in spice/cal_sar_io.spice, so that a bench swaps one
* for the other; the bench includes build/logic/cal_sar.spice, which make
* logic-netlist writes from the flow's CDL, before this file
* the routed block has its own input and output buffers, so none is added here

.subckt cal_sar_io dvdd vss clk rst_n pd below code0 code1 code2 code3 code4 code5 round s_in s_cp
+ s_fb s_cn strobe done pd_analog
xcal_sar below clk code0 code1 code2 code3 code4 code5 done pd pd_analog round rst_n s_cn s_cp
+ s_fb s_in strobe dvdd vss cal_sar
.ends cal_sar_io
