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
save time v(out) v(cal_done) v(rst_n) v(clk) i(vq)
tran 20n 52u 0 100n
set wr_singlescale
set wr_vecnames
wrdata pulse.dat v(out) v(cal_done) v(rst_n) v(clk) i(vq)
.endc
.end
