Cocara channel: power-up and calibration, printing the code found

.include $ROOT/benches/fixture.sp
.include $ROOT/spice/frontend.sp
.include $ROOT/spice/channel.sp
.include $ROOT/spice/replica.sp

vq_idle in det_return 0
xdut in out iref clk rst_n cal_done vdd 0 channel
cload out 0 0.5p

.control
set num_threads=1
save v(vdd) v(cal_done) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
tran 20n 40u 0 100n
meas tran done_at when v(cal_done)=0.9 rise=1
if done_at > 0
  let code = 0
  let weight = 1
  foreach net xdut.d0 xdut.d1 xdut.d2 xdut.d3 xdut.d4 xdut.d5
    if v($net)[length(time)-1] > 0.5 * v(vdd)[length(time)-1]
      let code = code + weight
    end
    let weight = 2 * weight
  end
  print code
  print done_at
end
.endc
.end
