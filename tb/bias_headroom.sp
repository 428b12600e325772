bias headroom: pcas against a replica of one trim DAC unit source and cascode

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
xbias avdd 0 ibias nbias pbias pcas 0 avdd bias_mirror

* replica of one DAC unit (MS0, MC0) and its steering switch held on (MX0)
xsource s pbias avdd avdd sg13_hv_pmos w=2u l=8u ng=1
xcascode c pcas s avdd sg13_hv_pmos w=2u l=1u ng=1
xswitch x 0 c avdd sg13_hv_pmos w=1u l=0.5u ng=1

* the diode side of stage 1 (M3) at its 30 uA from half of the tail (M5) on nbias;
* the half tail sits at x rather than at the tail node, so it runs a few percent high
xmirror x x avdd avdd sg13_hv_pmos w=48u l=1u ng=3
xtail x nbias 0 0 sg13_hv_nmos w=36u l=1u ng=3

.control
save v(avdd) v(pbias) v(pcas) v(s) v(c) v(x)
op
let source_vsd = v(avdd) - v(s)
let cascode_vsd = v(s) - v(c)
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
