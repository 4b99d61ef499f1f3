Jeweltx whole circuit at code 15 in both ranges, for the model's agreement
.option num_threads=1
.include $ROOT/benches/stimulus.sp

.control
set filetype=binary
save v(ant)

* Run the high range
tran 1p 10n 0 1p
write high.raw v(ant)

* Run the low range from its own operating point
alterparam range_on=0
reset
tran 1p 10n 0 1p
write low.raw v(ant)
.endc
.end
