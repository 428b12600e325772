model fit: input offset at codes 0, 32, 33 and 63 in the gain-of-two loop
.include header.spice
.include cells.spice
.include tb/ota_fixture.spice
.param trim_code=32

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 1.6
rsrc src column 10k
xamp avdd 0 column vcm ibias out inn inn ota_fixture code={trim_code} round=1
cload out 0 2p

.control
echo "" > fit_trim.txt
foreach code 0 32 33 63
  alterparam trim_code = $code
  reset
  op
  let offset = (v(out) - v(vcm)) / 2 - (v(column) - v(vcm))
  echo "offset_$code = $&offset" >> fit_trim.txt
end
.endc
.end
