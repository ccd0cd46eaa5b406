Cocara channel: power-up, calibration, then 1, 10 and 60 fC

.include $ROOT/benches/fixture.sp
.include $ROOT/spice/frontend.sp
.include $ROOT/spice/channel.sp
.include $ROOT/spice/replica.sp

* CHARGE
* Trapezoids with a 20 ns base and 5 ns edges: 66.7 nA for 15 ns is 1 fC.
.param unit_fc=66.667n
iq in det_return pwl(0 0
+ 45u 0 45.005u {1*unit_fc} 45.015u {1*unit_fc} 45.02u 0
+ 80u 0 80.005u {10*unit_fc} 80.015u {10*unit_fc} 80.02u 0
+ 115u 0 115.005u {60*unit_fc} 115.015u {60*unit_fc} 115.02u 0)

xdut in out iref clk rst_n cal_done vdd 0 channel
cload out 0 0.5p

.control
set num_threads=1
save time v(out) v(xdut.xfront.x) v(cal_done) v(rst_n) v(clk) v(vdd) i(vsupply) i(vq)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
* The step limit is set apart from the print step, which would otherwise cap every step at it.
tran 20n 166u 0 100n
set wr_singlescale
set wr_vecnames
let x = v(xdut.xfront.x)
wrdata main.dat v(out) x v(cal_done) v(rst_n) v(clk) v(vdd) i(vsupply) i(vq)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
.endc
.end
