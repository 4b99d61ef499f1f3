Jeweltx whole circuit, second harmonic of one mismatch sample in both skew signs
.option num_threads=1
.include $ROOT/benches/stimulus.sp

.control
set filetype=binary

* Run with LON 5 ps late, as in stimulus.sp
save v(ant)
tran 1p 10n 0 1p
write high.raw v(ant)

* Run again with LON 5 ps early
* A sample's own imbalance between the halves adds to the pins' skew in one
* sign and takes from it in the other, so both signs are judged.
alterparam skew=-5p
reset
save v(ant)
tran 1p 10n 0 1p
write lon_early.raw v(ant)
.endc
.end
