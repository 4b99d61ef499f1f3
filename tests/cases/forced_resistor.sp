Known answer of the forced-drain extraction, a resistor and a capacitor across the drains
.option num_threads=1

* Stand in for the stage with two sine currents sunk in antiphase, 4 mA at 30 degrees
.param period=409.836p
.param force_amplitude=0 force_phase=0
.param across=3.1k bridge=0.1p
Isinkp drainp 0 sin(0 4m {1/period} 0 0 30)
Isinkn drainn 0 sin(0 4m {1/period} 0 0 210)

* Load the drains with a known resistor and capacitor
Racross drainp drainn {across}
Cbridge drainp drainn {bridge}

* Force the drains as benches/model_drive.sp does
Vforcep drainp 0 sin(1.2 {force_amplitude} {1/period} 0 0 {force_phase})
Vforcen drainn 0 sin(1.2 {force_amplitude} {1/period} 0 0 {force_phase+180})

.control
set filetype=binary
save i(vforcep) i(vforcen)
tran 1p $stop 0 1p
write drive.raw i(vforcep) i(vforcen)
.endc
.end
