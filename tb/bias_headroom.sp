bias headroom: pcas against trim DAC unit 0 steered into x of stage 1

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
xbias avdd 0 ibias nbias pbias pcas 0 avdd bias_mirror

* stage 1 at its operating point
vcm vcm 0 1.6
xstage1 avdd 0 vcm vcm nbias x out1 ota_stage1
* the loop holds out1 near x, so a source keeps it there in place of stage 2
eout1 out1 0 x 0 1

* code 1 with the rounding cell on out1: unit 0 alone goes into x, which
* leaves x at its highest and the cascode with the least room of any code
* that steers a unit there
vhigh high 0 {vdd}
xdac avdd 0 pbias pcas high 0 0 0 0 0 0 high high high high high 0 high x out1 trim_dac

.control
save v(avdd) v(pcas) v(x) v(xdac.s0) v(xdac.c0)
op
let source_vsd = v(avdd) - v(xdac.s0)
let cascode_vsd = v(xdac.s0) - v(xdac.c0)
let headroom = source_vsd
if cascode_vsd < headroom
  let headroom = cascode_vsd
end
let pcas_drop = v(avdd) - v(pcas)
let x_drop = v(avdd) - v(x)
echo "source_vsd_v = $&source_vsd"
echo "cascode_vsd_v = $&cascode_vsd"
echo "pcas_drop_v = $&pcas_drop"
echo "x_drop_v = $&x_drop"
echo "replica_vsd_min_v = $&headroom"
.endc
.end
