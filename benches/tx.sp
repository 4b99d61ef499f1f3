Jeweltx whole circuit, carrier, harmonics, supply and device peaks
.option num_threads=1
.include $ROOT/benches/stimulus.sp

* Read |Vth| of the switch PMOS from a diode-connected device at 100 nA times W/L
* Hold its well 0.35 V below its source. An off shunt switch's well sits at its
* outer node, which lies up to 0.33 V below the arm node at the trough, and that
* forward bias lowers |Vth| by about 0.06 V.
Ivth vth_gate 0 3.846u
Vvth_body vdd vth_body 0.35
Xvth vth_gate vth_gate vdd vth_body sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
set filetype=binary
let settle_start = 3e-9
let stop = 10e-9

* Save what the figures need
save v(ant) v(ct) i(vcentre) i(vsupply) v(vdd) v(vth_gate)
save v(xdut.vcas) v(xdut.gatep0) v(xdut.gaten0)
save v(xdut.xstage.unit_p0) v(xdut.xstage.unit_n0) v(xdut.xstage.cascode_gate0)
.include $ROOT/benches/peak_nodes.sp

* Run the high range at code 15
tran 1p 10n 0 1p
write high.raw v(ant) v(ct) i(vcentre)
let power = -(i(vsupply) * v(vdd) + i(vcentre) * v(ct))
meas tran supply_w avg power from=$&settle_start to=$&stop
meas tran drain_high_v avg v(xdut.drainp) from=$&settle_start to=$&stop
meas tran vcas_high_v avg v(xdut.vcas) from=$&settle_start to=$&stop
let vth_wave = v(vdd) - v(vth_gate)
meas tran vth_v avg vth_wave from=$&settle_start to=$&stop
let supply_mw = supply_w * 1e3
let drain_dc_high_v = drain_high_v
print supply_mw drain_dc_high_v vcas_high_v

* Define the device peaks for every run below
.include $ROOT/benches/peaks.sp

* Peak voltages of the on units
let settled = time ge settle_start
let cascode_peak_v = cascode_peak(v(xdut.xstage.cascode_gate3), v(xdut.xstage.unit_p7), v(xdut.xstage.unit_n7), settled)
let lo_peak_v = lo_peak(v(xdut.gatep7), v(xdut.gaten7), v(xdut.xstage.unit_p7), v(xdut.xstage.unit_n7), settled)
let cascode_vds_max_v = halves(v(xdut.drainp) - v(xdut.xstage.unit_p7), v(xdut.drainn) - v(xdut.xstage.unit_n7), settled)
print cascode_peak_v cascode_vds_max_v lo_peak_v

* Peak voltages and off margin of the attenuator switches
let switch_high_gate_max_v = switch_gate_peak(settled)
let switch_high_vds_max_v = switch_vds_peak(settled)
let shunt_off_margin_v = vth_v - shunt_off_vgs(settled)
print switch_high_gate_max_v switch_high_vds_max_v shunt_off_margin_v

* Carry the peaks into later runs, whose plots cannot see this one's vectors
let stage_high_v = max(cascode_peak_v, lo_peak_v)
let switch_high_v = max(switch_high_gate_max_v, switch_high_vds_max_v)
set stage_peak = "$&stage_high_v"
set switch_peak = "$&switch_high_v"

* Run the high range at code 14, where group 0 is parked
* Reset before every further run. Without it, a second tran here started from
* the state of the run before and not from its own operating point.
alterparam code0_on=0
reset
tran 1p 10n 0 1p
write code14.raw v(ant)
let settled = time ge settle_start
let parked_cascode_peak_v = cascode_peak(v(xdut.xstage.cascode_gate0), v(xdut.xstage.unit_p0), v(xdut.xstage.unit_n0), settled)
let parked_lo_peak_v = lo_peak(v(xdut.gatep0), v(xdut.gaten0), v(xdut.xstage.unit_p0), v(xdut.xstage.unit_n0), settled)
let code14_cascode_peak_v = cascode_peak(v(xdut.xstage.cascode_gate3), v(xdut.xstage.unit_p7), v(xdut.xstage.unit_n7), settled)
meas tran parked_gate_v avg v(xdut.xstage.cascode_gate0) from=$&settle_start to=$&stop
meas tran parked_node_v avg v(xdut.xstage.unit_p0) from=$&settle_start to=$&stop
print parked_cascode_peak_v parked_lo_peak_v code14_cascode_peak_v parked_gate_v parked_node_v
let parked_peak_v = max(parked_cascode_peak_v, parked_lo_peak_v)
let stage_code14_v = max($stage_peak, code14_cascode_peak_v)
set stage_peak = "$&stage_code14_v"
print parked_peak_v

* Run the low range at code 15
alterparam code0_on=1
alterparam range_on=0
reset
tran 1p 10n 0 1p
write low.raw v(ant)
meas tran drain_low_v avg v(xdut.drainp) from=$&settle_start to=$&stop
meas tran link_low_v avg v(xdut.linkp) from=$&settle_start to=$&stop
meas tran output_low_v avg v(outp) from=$&settle_start to=$&stop
let drain_dc_low_v = drain_low_v
let series_drop_low_v = output_low_v - link_low_v
print drain_dc_low_v series_drop_low_v
let settled = time ge settle_start
let low_cascode_peak_v = cascode_peak(v(xdut.xstage.cascode_gate3), v(xdut.xstage.unit_p7), v(xdut.xstage.unit_n7), settled)
let switch_low_gate_max_v = switch_gate_peak(settled)
let switch_low_vds_max_v = switch_vds_peak(settled)
print low_cascode_peak_v switch_low_gate_max_v switch_low_vds_max_v

* Gather the device peaks of the three runs
let stage_peak_v = max($stage_peak, low_cascode_peak_v)
let switch_peak_v = max($switch_peak, max(switch_low_gate_max_v, switch_low_vds_max_v))
print stage_peak_v switch_peak_v

* Run with EN low and the LO running, at code 15
alterparam range_on=1
alterparam en_on=0
reset
tran 1p 10n 0 1p
write off.raw v(ant)
let current = -(i(vsupply) + i(vcentre))
meas tran off_a avg current from=$&settle_start to=$&stop
let off_code15_ua = off_a * 1e6
set off_code15 = "$&off_code15_ua"
print off_code15_ua

* Run with EN low at codes 14 and 0, where parked groups could leak
alterparam code0_on=0
reset
tran 1p 3n 0 1p
let current = -(i(vsupply) + i(vcentre))
meas tran off_a avg current from=1n to=3n
let off_code14_ua = off_a * 1e6
set off_code14 = "$&off_code14_ua"
print off_code14_ua
alterparam code1_on=0
alterparam code2_on=0
alterparam code3_on=0
reset
tran 1p 3n 0 1p
let current = -(i(vsupply) + i(vcentre))
meas tran off_a avg current from=1n to=3n
let off_code0_ua = off_a * 1e6
let off_supply_ua = max($off_code15, max($off_code14, off_code0_ua))
print off_code0_ua off_supply_ua
.endc
.end
