Cocara front end at a fixed code: output noise

.include $ROOT/benches/code_fixture.sp
.include $ROOT/spice/frontend.sp
.include $ROOT/spice/replica.sp

.control
set num_threads=1
noise v(out) iq dec 20 10 100meg
setplot noise2
print onoise_total
.endc
.end
