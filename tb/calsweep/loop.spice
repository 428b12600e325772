* the macro's start-up around the fitted op-amp model, for the calibration decks
* the deck gives .param vos, trim_unit and release, the model card ota, cal_sar_io
* and the kit's sg13g2_buf_1; vos is placed in series with the + input

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 1.6
rsrc src column 10k

* 10 MHz clock and reset with 1 ns edges
vclk clksrc 0 pulse(0 {dvdd} 50n 1n 1n 49n 100n)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {release} 0 {release + 1n} {dvdd})
rrst rstsrc rst_n 100

* power-down held off
vpd pdsrc 0 0
rpd pdsrc pd 100

* op-amp
vvos inp_amp inp dc {vos}
namp inp_amp inn out avdd 0 trim ota
r2 out fb 20k
r1 fb vcm 20k
cload out 0 2p

* input switches
sin column inp s_in 0 switch
scp vcm inp s_cp 0 switch
sfb fb inn s_fb 0 switch
scn vcm inn s_cn 0 switch
.model switch sw vt={0.5 * dvdd} vh={0.1 * dvdd} ron=500 roff=1e12
cinp inp 0 0.2p
cinn inn 0 0.2p

* trim dac
* trim_unit is the current of one code step. each bit steers its units into x
* when set and into out1 when clear, so the current swings about the middle of
* the binary weights; the half step sits on out1 while round is low, during
* the search
.param code_scale = {1 / dvdd}
bdac 0 trim i = {trim_unit} * ((v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)
+ + 16 * v(code4) + 32 * v(code5) + 0.5 * v(round)) * {code_scale} - 31.75)

* sampling latch
* out is compared with vcm at the rising strobe edge and the decision held
* until the next one
alower [%vd(vcm out)] [lower_d] latch_compare
.model latch_compare adc_bridge in_low=0 in_high=0
astrobe [strobe] [strobe_d] latch_clock
.model latch_clock adc_bridge in_low={0.5 * dvdd} in_high={0.5 * dvdd}
aflop lower_d strobe_d NULL NULL below_d NULL latch_flop
.model latch_flop d_dff
abelow [below_d] [below] latch_drive
.model latch_drive dac_bridge out_low=0 out_high={dvdd} out_undef={0.5 * dvdd}
+ t_rise=1n t_fall=1n

* calibration logic
* the model has no power-down, so pd_analog is left open
xlogic dvdd 0 clk rst_n pd below code0 code1 code2 code3 code4 code5 round s_in s_cp s_fb s_cn
+ strobe done pd_analog cal_sar_io

* reference copy of the op-amp at a static trim current, for the offset at
* each code
namp_reference vcm fb_reference out_reference avdd 0 trim_reference ota
r2_reference out_reference fb_reference 20k
r1_reference fb_reference vcm 20k
cload_reference out_reference 0 2p
itrim_reference 0 trim_reference dc 0
