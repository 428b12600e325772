* thd measurement floor with an ideal gain of two

.param f0=100k vcm=1.6 vpp_out=1.6
.param tstep=5n tstop=60u tmax=5n periods=4 points=4096
.csparam f0={f0}
.csparam tstop={tstop}
.csparam periods={periods}
.csparam points={points}

* linear stand-in, outside the product
vref vcm 0 dc {vcm}
vsig src vcm dc 0 sin(0 {vpp_out/4} {f0})
rsrc src in 10k
eamp out vcm in vcm 2
cload out 0 2p

.tran {tstep} {tstop} 0 {tmax}

.control
set num_threads=1
unset wr_vecnames
unset wr_singlescale
run

* record over the last periods of the run
let t0 = tstop - periods/f0
echo "f0 = $&f0" > thd.cfg
echo "t0 = $&t0" >> thd.cfg
echo "periods = $&periods" >> thd.cfg
echo "points = $&points" >> thd.cfg
wrdata thd.txt v(out)
.endc

.end
