Jeweltx whole circuit, carrier, harmonics, supply and device peaks
.option num_threads=1
.include $ROOT/benches/stimulus.sp

.control
set filetype=binary
let settle_start = 3e-9
let stop = 10e-9

* Save what the figures need
save v(ant) v(ct) i(vcentre) i(vsupply) v(vdd)
save v(xdut.drainp) v(xdut.drainn) v(outp) v(outn)
save v(xdut.xstage.unit_p0) v(xdut.xstage.unit_n0) v(xdut.xstage.unit_p7) v(xdut.xstage.unit_n7)
save v(xdut.xstage.cascode_gate0) v(xdut.xstage.cascode_gate3) v(xdut.vcas)
save v(xdut.xattenuator.bypass_gp) v(xdut.xattenuator.bypass_gn)
save v(xdut.xattenuator.drain_arm_p) v(xdut.xattenuator.drain_arm_n)
save v(xdut.xattenuator.drain_arm_gp) v(xdut.xattenuator.drain_arm_gn)
save v(xdut.xattenuator.out_arm_p) v(xdut.xattenuator.out_arm_n)
save v(xdut.xattenuator.out_arm_gp) v(xdut.xattenuator.out_arm_gn)

* Run the high range at code 15
tran 1p 10n 0 1p
write high.raw v(ant) v(ct) i(vcentre)
let power = -(i(vsupply) * v(vdd) + i(vcentre) * v(ct))
meas tran supply_w avg power from=$&settle_start to=$&stop
meas tran drain_high_v avg v(xdut.drainp) from=$&settle_start to=$&stop
let supply_mw = supply_w * 1e3
let drain_dc_high_v = drain_high_v

* Peak voltages of the on cascodes after settling
let settled = time ge settle_start
let cascode_vds = vecmax(abs(v(xdut.drainp) - v(xdut.xstage.unit_p7)) * settled)
let cascode_vds_n = vecmax(abs(v(xdut.drainn) - v(xdut.xstage.unit_n7)) * settled)
let cascode_vds_max_v = max(cascode_vds, cascode_vds_n)
let cascode_vgd = vecmax(abs(v(xdut.xstage.cascode_gate3) - v(xdut.drainp)) * settled)
let cascode_vgd_n = vecmax(abs(v(xdut.xstage.cascode_gate3) - v(xdut.drainn)) * settled)
let cascode_vgd_max_v = max(cascode_vgd, cascode_vgd_n)
let cascode_vgs = vecmax(abs(v(xdut.xstage.cascode_gate3) - v(xdut.xstage.unit_p7)) * settled)
let cascode_vgs_n = vecmax(abs(v(xdut.xstage.cascode_gate3) - v(xdut.xstage.unit_n7)) * settled)
let cascode_vgs_max_v = max(cascode_vgs, cascode_vgs_n)
print supply_mw drain_dc_high_v cascode_vds_max_v cascode_vgd_max_v cascode_vgs_max_v

* Define the switch peaks over both halves, for the high and the low run
* Define them after the first tran, because ngspice refuses a function whose
* vectors do not exist yet. Each call reads the vectors of the current run.
* Each shunt switch sits between its outer node and the arm node next to it.
define peak(difference, window) vecmax(abs(difference) * window)
define pair_peak(gate, one, other, window) max(peak(gate - one, window), peak(gate - other, window))
define bypass_gate_peak(window) max(pair_peak(v(xdut.xattenuator.bypass_gp), v(xdut.drainp), v(outp), window), pair_peak(v(xdut.xattenuator.bypass_gn), v(xdut.drainn), v(outn), window))
define arm_gate_peak(window) max(pair_peak(v(xdut.xattenuator.drain_arm_gp), v(xdut.drainp), v(xdut.xattenuator.drain_arm_p), window), pair_peak(v(xdut.xattenuator.drain_arm_gn), v(xdut.drainn), v(xdut.xattenuator.drain_arm_n), window))
define load_gate_peak(window) max(pair_peak(v(xdut.xattenuator.out_arm_gp), v(outp), v(xdut.xattenuator.out_arm_p), window), pair_peak(v(xdut.xattenuator.out_arm_gn), v(outn), v(xdut.xattenuator.out_arm_n), window))
define switch_gate_peak(window) max(bypass_gate_peak(window), max(arm_gate_peak(window), load_gate_peak(window)))
define arm_vds_peak(window) max(max(peak(v(xdut.drainp) - v(xdut.xattenuator.drain_arm_p), window), peak(v(xdut.drainn) - v(xdut.xattenuator.drain_arm_n), window)), max(peak(v(outp) - v(xdut.xattenuator.out_arm_p), window), peak(v(outn) - v(xdut.xattenuator.out_arm_n), window)))
define switch_vds_peak(window) max(max(peak(v(xdut.drainp) - v(outp), window), peak(v(xdut.drainn) - v(outn), window)), arm_vds_peak(window))

* Peak voltages of the attenuator switches
let switch_high_gate_max_v = switch_gate_peak(settled)
let switch_high_vds_max_v = switch_vds_peak(settled)
print switch_high_gate_max_v switch_high_vds_max_v

* Run the high range at code 14, where group 0 is parked at VOFF
* Reset before every further run. Without it, a second tran here started from
* the state of the run before and not from its own operating point.
alterparam code0_on=0
reset
tran 1p 6n 0 1p
let settled = time ge settle_start
let off_vds = vecmax(abs(v(xdut.drainp) - v(xdut.xstage.unit_p0)) * settled)
let off_vds_n = vecmax(abs(v(xdut.drainn) - v(xdut.xstage.unit_n0)) * settled)
let off_cascode_vds_max_v = max(off_vds, off_vds_n)
let off_vgd = vecmax(abs(v(xdut.xstage.cascode_gate0) - v(xdut.drainp)) * settled)
let off_vgd_n = vecmax(abs(v(xdut.xstage.cascode_gate0) - v(xdut.drainn)) * settled)
let off_cascode_vgd_max_v = max(off_vgd, off_vgd_n)
let code14_vds = vecmax(abs(v(xdut.drainp) - v(xdut.xstage.unit_p7)) * settled)
let code14_vds_n = vecmax(abs(v(xdut.drainn) - v(xdut.xstage.unit_n7)) * settled)
let code14_cascode_vds_max_v = max(code14_vds, code14_vds_n)
print off_cascode_vds_max_v off_cascode_vgd_max_v code14_cascode_vds_max_v

* Run the low range at code 15
alterparam code0_on=1
alterparam range_on=0
reset
tran 1p 10n 0 1p
write low.raw v(ant)
meas tran drain_low_v avg v(xdut.drainp) from=$&settle_start to=$&stop
meas tran output_low_v avg v(outp) from=$&settle_start to=$&stop
let drain_dc_low_v = drain_low_v
let series_drop_low_v = output_low_v - drain_low_v
print drain_dc_low_v series_drop_low_v
let settled = time ge settle_start

* Peak voltages of the attenuator switches
let switch_low_gate_max_v = switch_gate_peak(settled)
let switch_low_vds_max_v = switch_vds_peak(settled)
print switch_low_gate_max_v switch_low_vds_max_v

* Run with EN low and the LO running
alterparam range_on=1
alterparam en_on=0
reset
tran 1p 10n 0 1p
write off.raw v(ant)
let current = -(i(vsupply) + i(vcentre))
meas tran off_a avg current from=$&settle_start to=$&stop
let off_supply_ua = off_a * 1e6
print off_supply_ua
.endc
.end
