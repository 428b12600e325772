* the macro on its board, for the whole-macro benches: supplies, references,
* the column through its 10 kohm source, clock and reset through their source
* impedances, and the loads on its outputs
* the bench gives the column source vin (node src), the power-down source vpd
* (node pdsrc) and .param release

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
rsrc src vin 10k

* 10 MHz clock and reset with 1 ns edges
vclk clksrc 0 pulse(0 {dvdd} 50n 1n 1n 49n 100n)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {release} 0 {release + 1n} {dvdd})
rrst rstsrc rst_n 100
rpd pdsrc pd 100

xmacro avdd 0 dvdd vin vcm ibias out clk rst_n pd done code0 code1 code2 code3 code4 code5
+ sibling_ota

* the sampling latch's SR latch starts with its output low, not at the
* symmetric point that is a DC solution too (see the latch bench)
.ic v(xmacro.above)=0
cload out 0 2p
cdone done 0 10f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f
