* sibling_ota: the macro

.subckt sibling_ota avdd vss dvdd vin vcm ibias out clk rst_n pd done code0 code1 code2 code3
+ code4 code5
xbias avdd vss ibias nbias pbias pcas pd_on pd_off bias_mirror
xcore avdd vss inp inn nbias pbias pcas d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 rnd rndb out
+ pd_off ota_core
xfeedback out fb vcm vss feedback_network

* input switches
xsin vin inp s_in_on s_in_off avdd vss input_switch
xscp vcm inp s_cp_on s_cp_off avdd vss input_switch
xsfb fb inn s_fb_on s_fb_off avdd vss input_switch
xscn vcm inn s_cn_on s_cn_off avdd vss input_switch

* output sign
xlatch avdd vss out vcm strobe_on above nbias sampling_latch
xdown dvdd vss above below level_down

* calibration logic
xlogic dvdd vss clk rst_n pd below code0_l code1_l code2_l code3_l code4_l code5_l round s_in s_cp
+ s_fb s_cn strobe done pd_analog cal_sar_io

* code to the pins
xpin0 code0 code0_l dvdd vss sg13g2_buf_1
xpin1 code1 code1_l dvdd vss sg13g2_buf_1
xpin2 code2 code2_l dvdd vss sg13g2_buf_1
xpin3 code3 code3_l dvdd vss sg13g2_buf_1
xpin4 code4 code4_l dvdd vss sg13g2_buf_1
xpin5 code5 code5_l dvdd vss sg13g2_buf_1

* level shifters
xup0 avdd dvdd vss code0_l d0 db0 level_up
xup1 avdd dvdd vss code1_l d1 db1 level_up
xup2 avdd dvdd vss code2_l d2 db2 level_up
xup3 avdd dvdd vss code3_l d3 db3 level_up
xup4 avdd dvdd vss code4_l d4 db4 level_up
xup5 avdd dvdd vss code5_l d5 db5 level_up
xupr avdd dvdd vss round rnd rndb level_up
xupin avdd dvdd vss s_in s_in_on s_in_off level_up
xupcp avdd dvdd vss s_cp s_cp_on s_cp_off level_up
xupfb avdd dvdd vss s_fb s_fb_on s_fb_off level_up
xupcn avdd dvdd vss s_cn s_cn_on s_cn_off level_up
xupst avdd dvdd vss strobe strobe_on strobe_off level_up
xuppd avdd dvdd vss pd_analog pd_on pd_off level_up
.ends sibling_ota
