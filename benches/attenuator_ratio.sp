Jeweltx range attenuator ratio and balance bench, code 15, both ranges
.option num_threads=1
.include $ROOT/benches/balun.sp
.include $ROOT/ip/well_junctions.sp
.include $ROOT/ip/hd3_trap.sp
.include $ROOT/ip/trap_inductors.sp
.include $ROOT/ip/output_stage.sp
.include $ROOT/ip/cascode_bias.sp

* Supply and pins
Vsupply vdd 0 {vdd}
Vrange_high range_high 0 {vdd}
Vrange_low range_low 0 0

* Drive the LO at 2.44 GHz with 20 ps edges, P low and N high at the operating point
Vlop lop 0 pulse(0 {vdd} 0 20p 20p 184.918p 409.836p)
Vlon lon 0 pulse({vdd} 0 0 20p 20p 184.918p 409.836p)

* Attenuator in the high range, driven by the output stage at code 15 through the HD3 trap and its blockers
Rgatep_high lop gatep_high 20
Rgaten_high lon gaten_high 20
Xbias_high vdd 0 vdd vcas_high gatep_high gaten_high cascode_bias
Xstage_high vdd 0
+ gatep_high gatep_high gatep_high gatep_high gatep_high gatep_high gatep_high gatep_high gatep_high gatep_high gatep_high gatep_high gatep_high gatep_high gatep_high
+ gaten_high gaten_high gaten_high gaten_high gaten_high gaten_high gaten_high gaten_high gaten_high gaten_high gaten_high gaten_high gaten_high gaten_high gaten_high
+ vdd vdd vdd vdd vcas_high stagep_high stagen_high output_stage
Xtrap_high stagep_high stagen_high trapp_high trapn_high drainp_high drainn_high 0 hd3_trap
Xinductors_high stagep_high stagen_high trapp_high trapn_high drainp_high drainn_high 0 trap_inductors
Xdut_high vdd 0 vdd range_high drainp_high drainn_high outp_high outn_high range_attenuator
Xbalun_high outp_high outn_high vdd ant_high 0 balun
Rant_high ant_high 0 50
Xwire_stagep_high stagep_high 0 cparasitic c=25f
Xwire_stagen_high stagen_high 0 cparasitic c=25f
Xwire_trapp_high trapp_high 0 cparasitic c=10f
Xwire_trapn_high trapn_high 0 cparasitic c=10f
Xwire_drainp_high drainp_high 0 cparasitic c=15f
Xwire_drainn_high drainn_high 0 cparasitic c=15f
Xwire_outp_high outp_high 0 cparasitic c=20f
Xwire_outn_high outn_high 0 cparasitic c=20f
* Add the well junctions that the extraction leaves out
Xwells_high outp_high outn_high drainp_high drainn_high 0 well_junctions

* Attenuator in the low range
Rgatep_low lop gatep_low 20
Rgaten_low lon gaten_low 20
Xbias_low vdd 0 vdd vcas_low gatep_low gaten_low cascode_bias
Xstage_low vdd 0
+ gatep_low gatep_low gatep_low gatep_low gatep_low gatep_low gatep_low gatep_low gatep_low gatep_low gatep_low gatep_low gatep_low gatep_low gatep_low
+ gaten_low gaten_low gaten_low gaten_low gaten_low gaten_low gaten_low gaten_low gaten_low gaten_low gaten_low gaten_low gaten_low gaten_low gaten_low
+ vdd vdd vdd vdd vcas_low stagep_low stagen_low output_stage
Xtrap_low stagep_low stagen_low trapp_low trapn_low drainp_low drainn_low 0 hd3_trap
Xinductors_low stagep_low stagen_low trapp_low trapn_low drainp_low drainn_low 0 trap_inductors
Xdut_low vdd 0 vdd range_low drainp_low drainn_low outp_low outn_low range_attenuator
Xbalun_low outp_low outn_low vdd ant_low 0 balun
Rant_low ant_low 0 50
Xwire_stagep_low stagep_low 0 cparasitic c=25f
Xwire_stagen_low stagen_low 0 cparasitic c=25f
Xwire_trapp_low trapp_low 0 cparasitic c=10f
Xwire_trapn_low trapn_low 0 cparasitic c=10f
Xwire_drainp_low drainp_low 0 cparasitic c=15f
Xwire_drainn_low drainn_low 0 cparasitic c=15f
Xwire_outp_low outp_low 0 cparasitic c=20f
Xwire_outn_low outn_low 0 cparasitic c=20f
* Add the well junctions that the extraction leaves out
Xwells_low outp_low outn_low drainp_low drainn_low 0 well_junctions

* Settle 3 LO periods, then measure over the next 8
.save v(ant_high) v(ant_low) v(drainp_low) v(drainn_low)
.tran 1p 4.508197n 0 1p

* Antenna fundamental in each range
.meas tran ant_high_cos integ par('v(ant_high)*cos(1.533097e10*time)') from=1.229508n to=4.508197n
.meas tran ant_high_sin integ par('v(ant_high)*sin(1.533097e10*time)') from=1.229508n to=4.508197n
.meas tran ant_low_cos integ par('v(ant_low)*cos(1.533097e10*time)') from=1.229508n to=4.508197n
.meas tran ant_low_sin integ par('v(ant_low)*sin(1.533097e10*time)') from=1.229508n to=4.508197n
.meas tran range_ratio_db param='10*log10((ant_high_cos^2+ant_high_sin^2)/(ant_low_cos^2+ant_low_sin^2))'

* Drain fundamental of each half in the low range
* A slip in one series arm or drain arm half loads one drain more than the
* other. A slip in one balun arm half changes only the ratio, because that arm
* floats on its midpoint and carries the same current in both halves.
.meas tran drainp_cos integ par('v(drainp_low)*cos(1.533097e10*time)') from=1.229508n to=4.508197n
.meas tran drainp_sin integ par('v(drainp_low)*sin(1.533097e10*time)') from=1.229508n to=4.508197n
.meas tran drainn_cos integ par('v(drainn_low)*cos(1.533097e10*time)') from=1.229508n to=4.508197n
.meas tran drainn_sin integ par('v(drainn_low)*sin(1.533097e10*time)') from=1.229508n to=4.508197n
.meas tran drainp_amplitude param='sqrt(drainp_cos^2+drainp_sin^2)'
.meas tran drainn_amplitude param='sqrt(drainn_cos^2+drainn_sin^2)'
.meas tran low_imbalance_pct param='200*(drainp_amplitude-drainn_amplitude)/(drainp_amplitude+drainn_amplitude)'

.end
