Cocara front end at a fixed code: output noise

.include $ROOT/benches/code_fixture.sp
.include $ROOT/spice/frontend.sp
.include $ROOT/spice/replica.sp

.control
set num_threads=1
* The summary argument gives each device's integrated noise, which the bench groups by block.
noise v(out) iq dec 20 10 100meg 1
setplot noise2
print all
.endc
.end
