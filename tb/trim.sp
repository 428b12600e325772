trim: offset at codes 0, 32, 33 and 63, the rounding move and the cascodes' headroom
.include $ROOT/spice/ota_core.spice
.include $ROOT/tb/ota_fixture.spice
.param trim_code=32 trim_round=1

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 1.6
rsrc src column 10k
xamp avdd 0 column vcm ibias out inn inn ota_fixture code={trim_code} round={trim_round}
cload out 0 2p

.control
* input offset in mV, from the gain-of-two output error
foreach code 0 32 33 63
  alterparam trim_code = $code
  reset
  op
  let offset = 1e3 * ((v(out) - v(vcm)) / 2 - (v(column) - v(vcm)))
  set offset_$code = "$&offset"

  * headroom of every cascode, read across it from the nets on either side;
  * the drawn core's inner nets carry the extraction's names (xdac_s0)
  let headroom = v(xamp.xbias.pmid) - v(xamp.pbias)
  foreach cell 0 1 2 3 4 5 h
    let across = v(xamp.xcore.xdac_s$cell) - v(xamp.xcore.xdac_c$cell)
    if across < headroom
      let headroom = across
    end
  end
  let source_drop = v(avdd) - v(xamp.xbias.pmid)
  foreach cell 0 1 2 3 4 5 h
    let across = v(avdd) - v(xamp.xcore.xdac_s$cell)
    if across < source_drop
      let source_drop = across
    end
  end
  * shell variables, because each op starts a plot of its own
  if $code = 0
    set cascode_min = "$&headroom"
    set source_min = "$&source_drop"
  end
  if headroom < $cascode_min
    set cascode_min = "$&headroom"
  end
  if source_drop < $source_min
    set source_min = "$&source_drop"
  end
end
alterparam trim_code = 32
alterparam trim_round = 0
reset
op
let offset = 1e3 * ((v(out) - v(vcm)) / 2 - (v(column) - v(vcm)))
set offset_half = "$&offset"

* both excursions from mid-scale, and the steps that the search relies on
let up_mv = $offset_63 - $offset_32
let down_mv = $offset_32 - $offset_0
let trim_range_mv = up_mv
if down_mv < trim_range_mv
  let trim_range_mv = down_mv
end
let step_mv = $offset_33 - $offset_32
let rounding_mv = $offset_32 - $offset_half
let rounding_ratio = rounding_mv / step_mv
echo "trim_range_mv = $&trim_range_mv"
echo "up_mv = $&up_mv"
echo "down_mv = $&down_mv"
echo "step_mv = $&step_mv"
echo "rounding_mv = $&rounding_mv"
echo "rounding_ratio = $&rounding_ratio"
echo "offset_mid_mv = $offset_32"
echo "cascode_vsd_min_v = $cascode_min"
echo "source_vsd_min_v = $source_min"
.endc
.end
