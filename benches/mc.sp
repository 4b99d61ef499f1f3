Jeweltx whole circuit, second harmonic of one mismatch sample
.option num_threads=1
.include $ROOT/benches/stimulus.sp

.control
set filetype=binary
save v(ant)
tran 1p 10n 0 1p
write high.raw v(ant)
.endc
.end
