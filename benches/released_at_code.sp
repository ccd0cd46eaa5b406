Cocara front end released at a fixed code: 10 and 60 fC from its operating point

.include $ROOT/benches/code_fixture.sp
.include $ROOT/spice/frontend.sp
.include $ROOT/spice/replica.sp

* SECOND PULSE
* The fixture's source gives the 10 fC pulse at tpulse; this one gives 60 fC at tpulse_large.
iq_large in det_return pwl(0 0 {tpulse_large} 0 {tpulse_large+5n} {60*66.667n} {tpulse_large+15n} {60*66.667n}
+ {tpulse_large+20n} 0)

* LEAKAGE
* The simulator's shunt is lowered under the devices' own junction and channel leakage,
* so that they, not gmin, set the nodes that the preset leaves floating.
.option gmin=1e-15

.control
set num_threads=1
save time v(out) i(vq) v(xdut.xshaper.rgate) v(xdut.xshaper.a) v(xdut.va)
tran 20n 70u 0 100n
set wr_singlescale
set wr_vecnames
wrdata released.dat v(out) i(vq) v(xdut.xshaper.rgate) v(xdut.xshaper.a) v(xdut.va)
.endc
.end
