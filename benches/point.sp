Jeweltx whole circuit, one point of a supply or temperature sweep
.option num_threads=1
.include $ROOT/benches/stimulus.sp

.control
set filetype=binary

* Run with LON 5 ps late, as in stimulus.sp
save v(ant)
tran 1p 10n 0 1p
write high.raw v(ant)
.endc
.end
