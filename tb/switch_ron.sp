switch_ron: on-resistance of one input switch over the column's signal range

vavdd avdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0
vsignal a 0 1.6
vacross b a 1m
xdut a b on onb avdd 0 input_switch

.control
save i(vacross)
dc vsignal 1.2 2.0 0.01
let ron = 1m / abs(i(vacross))
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
.endc
.end
