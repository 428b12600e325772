* the fitted model in place of ota_core, with the bias, switches, divider and
* latch of tb/ota_fixture.spice in their normal state; no trim current
.subckt model_fixture avdd vss column vcm ibias out fbs inn
xbias avdd vss ibias nbias pbias pcas vss avdd bias_mirror
namp inp inn out avdd vss vss ota
xfeedback out fb vcm vss feedback_network
xlatch avdd vss out vcm vss above nbias sampling_latch
xsin column inp avdd vss avdd vss input_switch
xscp vcm inp vss avdd avdd vss input_switch
xsfb fb fbs avdd vss avdd vss input_switch
xscn vcm inn vss avdd avdd vss input_switch
.ends model_fixture
