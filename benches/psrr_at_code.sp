Cocara front end at a fixed code: supply to output at 260 kHz

.include $ROOT/benches/code_fixture.sp
.include $ROOT/spice/frontend.sp
.include $ROOT/spice/replica.sp

.control
set num_threads=1
ac lin 1 260k 260k
let supply_gain = abs(v(out)) / abs(v(vdd))
print supply_gain
.endc
.end
