Cocara front end at a fixed code: one charge pulse

.include $ROOT/benches/code_fixture.sp
.include $ROOT/spice/frontend.sp
.include $ROOT/spice/replica.sp

.control
set num_threads=1
save time v(out) i(vq)
tran 20n 47u 0 100n
set wr_singlescale
set wr_vecnames
wrdata pulse.dat v(out) i(vq)
.endc
.end
