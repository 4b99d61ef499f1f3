Jeweltx whole circuit, antenna power at codes 4, 8 and 12 in both ranges
.option num_threads=1
.include $ROOT/benches/stimulus.sp

* Each run sets its pins with alterparam and starts from its own operating
* point after a reset, as in tx. The post script reads the raw files.
.control
set filetype=binary
save v(ant)

* Run the high range at codes 4, 8 and 12
alterparam code0_on=0
alterparam code1_on=0
alterparam code3_on=0
reset
tran 1p 10n 0 1p
write high_code4.raw v(ant)
alterparam code2_on=0
alterparam code3_on=1
reset
tran 1p 10n 0 1p
write high_code8.raw v(ant)
alterparam code2_on=1
reset
tran 1p 10n 0 1p
write high_code12.raw v(ant)

* Run the low range at codes 4, 8 and 12
alterparam range_on=0
alterparam code3_on=0
reset
tran 1p 10n 0 1p
write low_code4.raw v(ant)
alterparam code2_on=0
alterparam code3_on=1
reset
tran 1p 10n 0 1p
write low_code8.raw v(ant)
alterparam code2_on=1
reset
tran 1p 10n 0 1p
write low_code12.raw v(ant)
.endc
.end
