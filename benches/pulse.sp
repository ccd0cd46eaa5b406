Cocara channel: power-up, calibration and one 10 fC pulse

.include $ROOT/benches/fixture.sp
.include $ROOT/spice/frontend.sp
.include $ROOT/spice/channel.sp
.include $ROOT/spice/replica.sp

* CHARGE
iq in det_return pwl(0 0 45u 0 45.005u 666.67n 45.015u 666.67n 45.02u 0)

xdut in out iref clk rst_n cal_done vdd 0 channel
cload out 0 0.5p

.control
set num_threads=1
save time v(out) v(xdut.xfront.vcm) v(cal_done) v(rst_n) v(clk) i(vq)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
tran 20n 52u 0 100n
set wr_singlescale
set wr_vecnames
let vcm = v(xdut.xfront.vcm)
wrdata pulse.dat v(out) vcm v(cal_done) v(rst_n) v(clk) i(vq)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
.endc
.end
