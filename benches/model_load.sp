Jeweltx model parameters, load of each range at f0, 2f0 and 3f0
.option num_threads=1
.include $ROOT/benches/balun.sp
.include $ROOT/ip/well_junctions.sp
.include $ROOT/ip/trap_inductors.sp

* Drive the drains with 1 A of AC sunk in antiphase
* The stage sits at code 15 with every unit gate low, so the drains carry its output
* capacitance and no conductance, and no DC current flows. The bias holds one replica
* on, as in DC, so that the cascode gates sit at VCAS. The HD3 trap and its blockers
* sit between the drains and the attenuator's link nets, as ip/jeweltx.sp places them.
Vsupply vdd 0 {vdd}
Vrange_low range_low 0 0

* High range
Xbias_high vdd 0 vdd vcas_high vdd 0 cascode_bias
Xstage_high vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vcas_high drainp_high drainn_high output_stage
Xtrap_high drainp_high drainn_high trapp_high trapn_high linkp_high linkn_high 0 hd3_trap
Xinductors_high drainp_high drainn_high trapp_high trapn_high linkp_high linkn_high 0 trap_inductors
Xattenuator_high vdd 0 vdd vdd linkp_high linkn_high outp_high outn_high range_attenuator
Xbalun_high outp_high outn_high vdd ant_high 0 balun
Rantenna_high ant_high 0 50
Idrainp_high drainp_high 0 dc 0 ac 1 0
Idrainn_high drainn_high 0 dc 0 ac 1 180

* Low range
Xbias_low vdd 0 vdd vcas_low vdd 0 cascode_bias
Xstage_low vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vcas_low drainp_low drainn_low output_stage
Xtrap_low drainp_low drainn_low trapp_low trapn_low linkp_low linkn_low 0 hd3_trap
Xinductors_low drainp_low drainn_low trapp_low trapn_low linkp_low linkn_low 0 trap_inductors
Xattenuator_low vdd 0 vdd range_low linkp_low linkn_low outp_low outn_low range_attenuator
Xbalun_low outp_low outn_low vdd ant_low 0 balun
Rantenna_low ant_low 0 50
Idrainp_low drainp_low 0 dc 0 ac 1 0
Idrainn_low drainn_low 0 dc 0 ac 1 180

* High range again, drains driven in phase for their common-mode impedance
Xbias_common vdd 0 vdd vcas_common vdd 0 cascode_bias
Xstage_common vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vcas_common drainp_common drainn_common output_stage
Xtrap_common drainp_common drainn_common trapp_common trapn_common linkp_common linkn_common 0 hd3_trap
Xinductors_common drainp_common drainn_common trapp_common trapn_common linkp_common linkn_common 0 trap_inductors
Xattenuator_common vdd 0 vdd vdd linkp_common linkn_common outp_common outn_common range_attenuator
Xbalun_common outp_common outn_common vdd ant_common 0 balun
Rantenna_common ant_common 0 50
Idrainp_common drainp_common 0 dc 0 ac 1 0
Idrainn_common drainn_common 0 dc 0 ac 1 0

* Estimate the wire loads and add the well junctions, as ip/jeweltx.sp does
Xwire_drainp_high drainp_high 0 cparasitic c=25f
Xwire_drainn_high drainn_high 0 cparasitic c=25f
Xwire_trapp_high trapp_high 0 cparasitic c=10f
Xwire_trapn_high trapn_high 0 cparasitic c=10f
Xwire_linkp_high linkp_high 0 cparasitic c=15f
Xwire_linkn_high linkn_high 0 cparasitic c=15f
Xwire_outp_high outp_high 0 cparasitic c=20f
Xwire_outn_high outn_high 0 cparasitic c=20f
Xwire_vcas_high vcas_high 0 cparasitic c=10f
Xwells_high outp_high outn_high linkp_high linkn_high 0 well_junctions
Xwire_drainp_low drainp_low 0 cparasitic c=25f
Xwire_drainn_low drainn_low 0 cparasitic c=25f
Xwire_trapp_low trapp_low 0 cparasitic c=10f
Xwire_trapn_low trapn_low 0 cparasitic c=10f
Xwire_linkp_low linkp_low 0 cparasitic c=15f
Xwire_linkn_low linkn_low 0 cparasitic c=15f
Xwire_outp_low outp_low 0 cparasitic c=20f
Xwire_outn_low outn_low 0 cparasitic c=20f
Xwire_vcas_low vcas_low 0 cparasitic c=10f
Xwells_low outp_low outn_low linkp_low linkn_low 0 well_junctions
Xwire_drainp_common drainp_common 0 cparasitic c=25f
Xwire_drainn_common drainn_common 0 cparasitic c=25f
Xwire_trapp_common trapp_common 0 cparasitic c=10f
Xwire_trapn_common trapn_common 0 cparasitic c=10f
Xwire_linkp_common linkp_common 0 cparasitic c=15f
Xwire_linkn_common linkn_common 0 cparasitic c=15f
Xwire_outp_common outp_common 0 cparasitic c=20f
Xwire_outn_common outn_common 0 cparasitic c=20f
Xwire_vcas_common vcas_common 0 cparasitic c=10f
Xwells_common outp_common outn_common linkp_common linkn_common 0 well_junctions

.control
* Take the LO frequency and its second and third harmonics, points 0, 2 and 4 of five
ac lin 5 2.44e9 7.32e9
let f0_hz = real(frequency[0])
let f2_hz = real(frequency[2])
let f3_hz = real(frequency[4])

* Antenna volts and drain volts per ampere, the drain taken as the load sees it
let antenna_high_real_ohm = real(v(ant_high)[0])
let antenna_high_imag_ohm = imag(v(ant_high)[0])
let drain_high_real_ohm = -real(v(drainp_high)[0])
let drain_high_imag_ohm = -imag(v(drainp_high)[0])
let antenna_low_real_ohm = real(v(ant_low)[0])
let antenna_low_imag_ohm = imag(v(ant_low)[0])
let drain_low_real_ohm = -real(v(drainp_low)[0])
let drain_low_imag_ohm = -imag(v(drainp_low)[0])
let rejection_high_db = 20 * log10(abs(v(ant_high)[0]) / abs(v(ant_high)[2]))
let rejection_low_db = 20 * log10(abs(v(ant_low)[0]) / abs(v(ant_low)[2]))
let rejection3_high_db = 20 * log10(abs(v(ant_high)[0]) / abs(v(ant_high)[4]))
let rejection3_low_db = 20 * log10(abs(v(ant_low)[0]) / abs(v(ant_low)[4]))
let drain_balance_high = abs(v(drainp_high)[0]) / abs(v(drainn_high)[0])
print antenna_high_real_ohm antenna_high_imag_ohm drain_high_real_ohm drain_high_imag_ohm
print antenna_low_real_ohm antenna_low_imag_ohm drain_low_real_ohm drain_low_imag_ohm
print rejection_high_db rejection_low_db drain_balance_high
print rejection3_high_db rejection3_low_db f0_hz f2_hz f3_hz

* Drains' impedances, differential at f0 and common mode at 2f0, high range
* The common-mode run sinks 1 A from each drain in phase, so its drain volts per
* ampere are the impedance of one drain with its twin driven alike.
let drain_difference_f0_ohm = abs(v(drainp_high)[0] - v(drainn_high)[0])
let drain_common_2f0_ohm = abs(v(drainp_common)[2])
print drain_difference_f0_ohm drain_common_2f0_ohm
.endc
.end
