drift: offset trimmed once at 27 C, then read at -20 and 85 C on the same mismatch sample
.include $ROOT/spice/ota_core.spice
.include $ROOT/tb/ota_fixture.spice
.param trim_code=32 trim_round=0

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 1.6
rsrc src column 10k
xamp avdd 0 column vcm ibias out inn inn ota_fixture code={trim_code} round={trim_round}
cload out 0 2p

.control
* successive approximation at 27 C as the macro runs it: the half unit on
* out1 (round 0) during the search, and a trial bit kept while the output
* reads below vcm
let code = 0
foreach weight 32 16 8 4 2 1
  let trial = code + $weight
  alterparam trim_code = $&trial
  reset
  op
  if v(out) < v(vcm)
    let code = trial
  end
end

* the kept code with the half unit moved into x, as after done
alterparam trim_code = $&code
alterparam trim_round = 1
reset
op
let offset = 1e3 * ((v(out) - v(vcm)) / 2 - (v(column) - v(vcm)))
set offset_trimmed = "$&offset"

* the same netlist and sample at both ends of the range; reset would bring
* back the deck's temperature, so none is issued here
option temp = -20
op
let offset = 1e3 * ((v(out) - v(vcm)) / 2 - (v(column) - v(vcm)))
set offset_cold = "$&offset"
let nbias = v(xamp.nbias)
set nbias_cold = "$&nbias"
option temp = 85
op
let offset = 1e3 * ((v(out) - v(vcm)) / 2 - (v(column) - v(vcm)))
set offset_hot = "$&offset"
let nbias = v(xamp.nbias)
set nbias_hot = "$&nbias"

* 27 C again after a reset, which must find the draws of the search
reset
op
let offset = 1e3 * ((v(out) - v(vcm)) / 2 - (v(column) - v(vcm)))
let reread_change = offset - $offset_trimmed
let nbias_shift_mv = 1e3 * ($nbias_cold - $nbias_hot)

echo "drift_code = $&code"
echo "offset_27c_mv = $offset_trimmed"
echo "offset_cold_mv = $offset_cold"
echo "offset_hot_mv = $offset_hot"
echo "offset_reread_change_mv = $&reread_change"
echo "nbias_shift_mv = $&nbias_shift_mv"
.endc
.end
