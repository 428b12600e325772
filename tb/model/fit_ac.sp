model fit: open-loop response of the core, driven at the input, at out1 and at out
.include header.spice
.include cells.spice
.include tb/model/fit_fixture.spice

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 dc 1.6 ac 1
rsrc src inp 10k
xfit avdd 0 inp inn fb vcm ibias out fit_fixture
lbreak fb inn 1T
cbreak inn vcm 1
cload out 0 2p
itest 0 xfit.xcore.out1 dc 0 ac 0
itestout 0 out dc 0 ac 0

.control
op
echo "avdd = $&v(avdd)" > fit_op.txt
echo "out1 = $&v(xfit.xcore.out1)" >> fit_op.txt
echo "out = $&v(out)" >> fit_op.txt
echo "vcm = $&v(vcm)" >> fit_op.txt
let common_mode = (v(inp) + v(inn)) / 2
echo "common_mode = $&common_mode" >> fit_op.txt
ac dec 10 10 1G
wrdata fit_ac_input.txt v(inp)-v(inn) v(xfit.xcore.out1) v(xfit.xcore.xstage2_cz) v(out) i(v.xfit.vsense)
alter vin acmag=0
alter itest acmag=1
ac dec 10 10 1G
wrdata fit_ac_current.txt v(inp)-v(inn) v(xfit.xcore.out1) v(xfit.xcore.xstage2_cz) v(out) i(v.xfit.vsense)
alter itest acmag=0
alter itestout acmag=1
ac dec 10 10 1G
wrdata fit_ac_output.txt v(inp)-v(inn) v(xfit.xcore.out1) v(xfit.xcore.xstage2_cz) v(out) i(v.xfit.vsense)

* the pair's transconductance at the ends of the input range
alter itestout acmag=0
foreach level 1.2 2.0
  alter vin dc=$level
  op
  let common_mode = (v(inp) + v(inn)) / 2
  echo "common_mode = $&common_mode" > fit_op_{$level}.txt
  alter vin acmag=1
  alter itest acmag=0
  ac dec 5 10 10Meg
  wrdata fit_ac_input_{$level}.txt v(inp)-v(inn) v(xfit.xcore.out1) v(xfit.xcore.xstage2_cz) v(out) i(v.xfit.vsense)
  alter vin acmag=0
  alter itest acmag=1
  ac dec 5 10 10Meg
  wrdata fit_ac_current_{$level}.txt v(inp)-v(inn) v(xfit.xcore.out1) v(xfit.xcore.xstage2_cz) v(out) i(v.xfit.vsense)
end
.endc
.end
