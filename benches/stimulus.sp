* Jeweltx bench stimulus and load
* LO, supplies and pins around the whole driver, with the bench balun and
* the 50 Ohm antenna. The pins start at high range and code 15.
.include $ROOT/benches/balun.sp
.include $ROOT/ip/jeweltx.sp
.include $ROOT/ip/well_junctions.sp
.include $ROOT/ip/trap_inductors.sp

* LO at 2.44 GHz, 30 ps 10-90% edges, LON 5 ps late
.param period=409.836p edge=37.5p skew=5p start=100p
.param width='period/2-edge'

* Supplies, the centre tap on its own source for the stage's DC power
Vsupply vdd 0 {vdd}
Vcentre ct 0 {vdd}

* Pins, each set by a 0 or 1 parameter that a bench may alter before a reset
* Each CODE pin moves to its code<k>_step level at step_at. EN and RANGE each
* turn over at <pin>_change and come back at <pin>_return. The default times
* lie far past the end of every run, so only a bench that sets them sees them.
.param en_on=1 range_on=1 code0_on=1 code1_on=1 code2_on=1 code3_on=1
.param step_at=1 code0_step=1 code1_step=1 code2_step=1 code3_step=1
.param en_change=1 en_return=2 range_change=1 range_return=2
Ven en 0 pwl(0 {vdd*en_on} {en_change} {vdd*en_on} {en_change+edge} {vdd*(1-en_on)}
+ {en_return} {vdd*(1-en_on)} {en_return+edge} {vdd*en_on})
Vrange range 0 pwl(0 {vdd*range_on} {range_change} {vdd*range_on} {range_change+edge} {vdd*(1-range_on)}
+ {range_return} {vdd*(1-range_on)} {range_return+edge} {vdd*range_on})
Vcode0 code0 0 pwl(0 {vdd*code0_on} {step_at} {vdd*code0_on} {step_at+edge} {vdd*code0_step})
Vcode1 code1 0 pwl(0 {vdd*code1_on} {step_at} {vdd*code1_on} {step_at+edge} {vdd*code1_step})
Vcode2 code2 0 pwl(0 {vdd*code2_on} {step_at} {vdd*code2_on} {step_at+edge} {vdd*code2_step})
Vcode3 code3 0 pwl(0 {vdd*code3_on} {step_at} {vdd*code3_on} {step_at+edge} {vdd*code3_step})

* LO sources of 50 Ohm per side
Vlop lop_source 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
Vlon lon_source 0 pulse({vdd} 0 {start+skew} {edge} {edge} {width} {period})
Rlop lop_source lop 50
Rlon lon_source lon 50

* Driver and balun
Xdut vdd 0 en range code0 code1 code2 code3 lop lon outp outn jeweltx
Xbalun outp outn ct ant 0 balun

* Antenna, 50 Ohm unless a bench sets another load
* A load-pull bench sets a reactance at 2.44 GHz with the series inductor or the
* shunt capacitor. Both are zero here, which leaves the plain 50 Ohm.
.param antenna_r=50 antenna_l=0 antenna_c=0
Lantenna ant load {antenna_l}
Rantenna load 0 {antenna_r}
Cantenna load 0 {antenna_c}
