* the op-amp as the macro holds it in normal mode, for the op-amp benches
* code sets the trim DAC, round=1 steers the half unit into x; logic levels
* are static rails, but for power-down, which a transient enters at pd_at as
* the level shifter of pd_analog does (the default, 1 s, is past every run)

.subckt ota_fixture avdd vss column vcm ibias out fbs inn code=32 round=1 pd_at=1
xbias avdd vss ibias nbias pbias pcas pd_on pd_off bias_mirror
xcore avdd vss inp inn nbias pbias pcas d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5
+ rnd rndb out pd_off ota_core
xfeedback out fb vcm vss feedback_network

* the sampling latch loads out and vcm, idle with its strobe low
xlatch avdd vss out vcm vss above nbias sampling_latch

* switches in their normal state
xsin column inp avdd vss avdd vss input_switch
xscp vcm inp vss avdd avdd vss input_switch
xsfb fb fbs avdd vss avdd vss input_switch
xscn vcm inn vss avdd avdd vss input_switch

* code levels
.param b0 = {floor(code / 1) - 2 * floor(code / 2)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b3 = {floor(code / 8) - 2 * floor(code / 16)}
.param b4 = {floor(code / 16) - 2 * floor(code / 32)}
.param b5 = {floor(code / 32) - 2 * floor(code / 64)}
vd0 d0 vss {vdd * b0}
vd1 d1 vss {vdd * b1}
vd2 d2 vss {vdd * b2}
vd3 d3 vss {vdd * b3}
vd4 d4 vss {vdd * b4}
vd5 d5 vss {vdd * b5}
vdb0 db0 vss {vdd * (1 - b0)}
vdb1 db1 vss {vdd * (1 - b1)}
vdb2 db2 vss {vdd * (1 - b2)}
vdb3 db3 vss {vdd * (1 - b3)}
vdb4 db4 vss {vdd * (1 - b4)}
vdb5 db5 vss {vdd * (1 - b5)}
vrnd rnd vss {vdd * round}
vrndb rndb vss {vdd * (1 - round)}
vpd pd_on vss pwl(0 0 {pd_at} 0 {pd_at + 1n} {vdd})
vpdb pd_off vss pwl(0 {vdd} {pd_at} {vdd} {pd_at + 1n} 0)
.ends ota_fixture
