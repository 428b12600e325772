.subckt cal_sar_io dvdd vss clk rst_n pd below code0 code1 code2 code3 code4 code5 round s_in s_cp s_fb s_cn
+ strobe done pd_analog

* input buffers
* the clock is sensed at the pin: a buffer there loaded nothing analog, yet its
* two transitions a period took half of every co-simulation's time steps
xrst_n rst_n_buf rst_n dvdd vss sg13g2_buf_1
xpd pd_buf pd dvdd vss sg13g2_buf_1
xbelow below_buf below dvdd vss sg13g2_buf_1

* into the logic
asense [%vd(clk vss) %vd(rst_n_buf vss) %vd(pd_buf vss) %vd(below_buf vss)]
+ [clk_d rst_n_d pd_d below_d] cal_sar_sense
.model cal_sar_sense adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
+ rise_delay=10p fall_delay=10p

* logic
* the outputs that are high in reset leave the model inverted, and the ~ here
* turns them back, so that the operating point sees the reset state
alogic [clk_d rst_n_d pd_d below_d]
+ [~code5_d code4_d code3_d code2_d code1_d code0_d ~round_d ~s_in_d s_cp_d ~s_fb_d s_cn_d strobe_d done_d
+ pd_analog_d]
+ cal_sar_logic
.model cal_sar_logic d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so"

* out of the logic
* edges of 1 ns stand in for a small flop driving local wiring; a step would
* switch the kit buffers faster than placed logic can and spike dvdd
adrive [code0_d code1_d code2_d code3_d code4_d code5_d round_d s_in_d s_cp_d s_fb_d s_cn_d strobe_d done_d
+ pd_analog_d]
+ [%vd(code0_buf vss) %vd(code1_buf vss) %vd(code2_buf vss) %vd(code3_buf vss) %vd(code4_buf vss)
+ %vd(code5_buf vss) %vd(round_buf vss) %vd(s_in_buf vss) %vd(s_cp_buf vss) %vd(s_fb_buf vss)
+ %vd(s_cn_buf vss) %vd(strobe_buf vss) %vd(done_buf vss) %vd(pd_analog_buf vss)] cal_sar_drive
.model cal_sar_drive dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd}
+ t_rise=1n t_fall=1n

* output buffers
xcode0 code0 code0_buf dvdd vss sg13g2_buf_1
xcode1 code1 code1_buf dvdd vss sg13g2_buf_1
xcode2 code2 code2_buf dvdd vss sg13g2_buf_1
xcode3 code3 code3_buf dvdd vss sg13g2_buf_1
xcode4 code4 code4_buf dvdd vss sg13g2_buf_1
xcode5 code5 code5_buf dvdd vss sg13g2_buf_1
xround round round_buf dvdd vss sg13g2_buf_1
xs_in s_in s_in_buf dvdd vss sg13g2_buf_1
xs_cp s_cp s_cp_buf dvdd vss sg13g2_buf_1
xs_fb s_fb s_fb_buf dvdd vss sg13g2_buf_1
xs_cn s_cn s_cn_buf dvdd vss sg13g2_buf_1
xstrobe strobe strobe_buf dvdd vss sg13g2_buf_1
xdone done done_buf dvdd vss sg13g2_buf_1
xpd_analog pd_analog pd_analog_buf dvdd vss sg13g2_buf_1

.ends
