Jeweltx model parameters, fundamental drain current and output conductance at code 15
.option num_threads=1

* LO at 2.44 GHz as in the whole-circuit benches: 30 ps 10-90% edges, LON 5 ps late
.param period=409.836p edge=37.5p skew=5p start=100p
.param width='period/2-edge'

* Drain forcing, a sine about VDD in antiphase on the two drains
* force_phase is the phase of DRAINP's swing in degrees of a sine. The first run
* holds both drains at VDD with force_amplitude=0.
.param force_amplitude=0 force_phase=0

* Supply and pins at code 15
Vsupply vdd 0 {vdd}
Vlop lop_source 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
Vlon lon_source 0 pulse({vdd} 0 {start+skew} {edge} {edge} {width} {period})
Rlop lop_source lop 50
Rlon lon_source lon 50

* Buffer, bias and stage, wired as at the top level
Xbuffer vdd 0 vdd vdd vdd vdd vdd lop lon
+ gatep0 gatep1 gatep2 gatep3 gatep4 gatep5 gatep6 gatep7 gatep8 gatep9 gatep10 gatep11 gatep12 gatep13 gatep14
+ gaten0 gaten1 gaten2 gaten3 gaten4 gaten5 gaten6 gaten7 gaten8 gaten9 gaten10 gaten11 gaten12 gaten13 gaten14
+ replicap replican lo_buffer
Xbias vdd 0 vdd vcas replicap replican cascode_bias
Xstage vdd 0
+ gatep0 gatep1 gatep2 gatep3 gatep4 gatep5 gatep6 gatep7 gatep8 gatep9 gatep10 gatep11 gatep12 gatep13 gatep14
+ gaten0 gaten1 gaten2 gaten3 gaten4 gaten5 gaten6 gaten7 gaten8 gaten9 gaten10 gaten11 gaten12 gaten13 gaten14
+ vdd vdd vdd vdd vcas drainp drainn output_stage

* Force the drains
Vforcep drainp 0 sin({vdd} {force_amplitude} {1/period} 0 0 {force_phase})
Vforcen drainn 0 sin({vdd} {force_amplitude} {1/period} 0 0 {force_phase+180})

* Estimate the wire loads between the blocks, as ip/jeweltx.sp does
Xwire_gatep0 gatep0 0 cparasitic c=4f
Xwire_gatep1 gatep1 0 cparasitic c=4f
Xwire_gatep2 gatep2 0 cparasitic c=4f
Xwire_gatep3 gatep3 0 cparasitic c=4f
Xwire_gatep4 gatep4 0 cparasitic c=4f
Xwire_gatep5 gatep5 0 cparasitic c=4f
Xwire_gatep6 gatep6 0 cparasitic c=4f
Xwire_gatep7 gatep7 0 cparasitic c=4f
Xwire_gatep8 gatep8 0 cparasitic c=4f
Xwire_gatep9 gatep9 0 cparasitic c=4f
Xwire_gatep10 gatep10 0 cparasitic c=4f
Xwire_gatep11 gatep11 0 cparasitic c=4f
Xwire_gatep12 gatep12 0 cparasitic c=4f
Xwire_gatep13 gatep13 0 cparasitic c=4f
Xwire_gatep14 gatep14 0 cparasitic c=4f
Xwire_gaten0 gaten0 0 cparasitic c=4f
Xwire_gaten1 gaten1 0 cparasitic c=4f
Xwire_gaten2 gaten2 0 cparasitic c=4f
Xwire_gaten3 gaten3 0 cparasitic c=4f
Xwire_gaten4 gaten4 0 cparasitic c=4f
Xwire_gaten5 gaten5 0 cparasitic c=4f
Xwire_gaten6 gaten6 0 cparasitic c=4f
Xwire_gaten7 gaten7 0 cparasitic c=4f
Xwire_gaten8 gaten8 0 cparasitic c=4f
Xwire_gaten9 gaten9 0 cparasitic c=4f
Xwire_gaten10 gaten10 0 cparasitic c=4f
Xwire_gaten11 gaten11 0 cparasitic c=4f
Xwire_gaten12 gaten12 0 cparasitic c=4f
Xwire_gaten13 gaten13 0 cparasitic c=4f
Xwire_gaten14 gaten14 0 cparasitic c=4f
Xwire_replicap replicap 0 cparasitic c=6f
Xwire_replican replican 0 cparasitic c=6f
Xwire_vcas vcas 0 cparasitic c=10f

.control
set filetype=binary
save i(vforcep) i(vforcen) v(vcas) v(gatep0) v(gaten0)
tran 1p $stop 0 1p
write drive.raw i(vforcep) i(vforcen) v(vcas) v(gatep0) v(gaten0)
.endc
.end
