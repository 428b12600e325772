divider: ratio of the feedback network, output at the top of its range

vout out 0 2.4
vcm vcm 0 1.6
xdut out fb vcm 0 feedback_network

.control
op
let ratio = (v(fb) - v(vcm)) / (v(out) - v(vcm))
let ratio_error_pct = 100 * (ratio / 0.5 - 1)
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
