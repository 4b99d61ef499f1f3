Jeweltx range attenuator bench, code 15, high range, low range and straight wiring
.option num_threads=1
.include $ROOT/benches/balun.sp
.include $ROOT/ip/well_junctions.sp
.include $ROOT/ip/hd3_trap.sp
.include $ROOT/ip/trap_inductors.sp

* Supply and range pins
Vsupply vdd 0 {vdd}
Vrange_high range_high 0 {vdd}
Vrange_low range_low 0 0

* Drive the LO at 2.44 GHz with 20 ps edges, P low and N high at the operating point
Vlop lop 0 pulse(0 {vdd} 0 20p 20p 184.918p 409.836p)
Vlon lon 0 pulse({vdd} 0 0 20p 20p 184.918p 409.836p)

* Attenuator in the high range, driven through the HD3 trap and its blockers as ip/jeweltx.sp places them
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

* Straight wiring, drains on the balun, tuned on its own for 2.44 GHz
* With no trap or attenuator between them, high_range_loss_db counts the loss
* of the trap and its blockers with the attenuator's.
Rgatep_ref lop gatep_ref 20
Rgaten_ref lon gaten_ref 20
Xbias_ref vdd 0 vdd vcas_ref gatep_ref gaten_ref cascode_bias
Xstage_ref vdd 0
+ gatep_ref gatep_ref gatep_ref gatep_ref gatep_ref gatep_ref gatep_ref gatep_ref gatep_ref gatep_ref gatep_ref gatep_ref gatep_ref gatep_ref gatep_ref
+ gaten_ref gaten_ref gaten_ref gaten_ref gaten_ref gaten_ref gaten_ref gaten_ref gaten_ref gaten_ref gaten_ref gaten_ref gaten_ref gaten_ref gaten_ref
+ vdd vdd vdd vdd vcas_ref outp_ref outn_ref output_stage
Xbalun_ref outp_ref outn_ref vdd ant_ref 0 balun
Rant_ref ant_ref 0 50
Xtune_ref_p outp_ref outn_ref cap_cmim w=24.4u l=24.4u
Xtune_ref_n outn_ref outp_ref cap_cmim w=24.4u l=24.4u
* Load the joined nets with both wire estimates
Xwire_outp_ref outp_ref 0 cparasitic c=20f
Xwire_outn_ref outn_ref 0 cparasitic c=20f
Xwire_drainp_ref outp_ref 0 cparasitic c=5f
Xwire_drainn_ref outn_ref 0 cparasitic c=5f

* Read |Vth| from a diode-connected replica at 100 nA times W/L, the kit model at the corner
Ivth vth_gate 0 3.846u
Xvth vth_gate vth_gate vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Replicate the bypass and a series arm at 1 mA for the on-resistance
Ibypass_test bypass_test 0 1m
Xbypass_replica bypass_test 0 vdd vdd sg13_lv_pmos w=720u l=0.13u ng=144 as=138.3p ad=136.8p ps=785.32u pd=774.72u
Iseries_test series_test 0 1m
Xseries_replica vdd series_test 0 rppd w=11u l=1.0u b=0

* Settle 12 LO periods, measure over the next 8, and run on for the settling check
.save v(ant_high) v(ant_low) v(ant_ref) v(vdd) v(vth_gate) v(bypass_test) v(series_test)
.save v(drainn_high) v(drainn_low) v(drainp_high) v(drainp_low) v(outn_high) v(outn_low)
+ v(outp_high) v(outp_low) v(xdut_high.bypass_gn) v(xdut_high.bypass_gp) v(xdut_high.drain_arm_gn) v(xdut_high.drain_arm_gp)
+ v(xdut_high.drain_arm_n) v(xdut_high.drain_arm_p) v(xdut_high.out_arm_gn) v(xdut_high.out_arm_gp)
+ v(xdut_high.out_arm_n) v(xdut_high.out_arm_p) v(xdut_low.bypass_gn) v(xdut_low.bypass_gp) v(xdut_low.drain_arm_gn) v(xdut_low.drain_arm_gp)
+ v(xdut_low.drain_arm_n) v(xdut_low.drain_arm_p) v(xdut_low.out_arm_gn) v(xdut_low.out_arm_gp)
+ v(xdut_low.out_arm_n) v(xdut_low.out_arm_p)
.save v(xdut_high.arm_bias) v(xdut_high.drain_arm_mid) v(xdut_high.out_arm_mid)
.tran 1p 9.957377n 0 1p

* Antenna fundamental over 8 LO periods
.meas tran ant_high_cos integ par('v(ant_high)*cos(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran ant_high_sin integ par('v(ant_high)*sin(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran ant_low_cos integ par('v(ant_low)*cos(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran ant_low_sin integ par('v(ant_low)*sin(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran ant_ref_cos integ par('v(ant_ref)*cos(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran ant_ref_sin integ par('v(ant_ref)*sin(1.533097e10*time)') from=4.918033n to=8.196721n

* Convert to dBm in 50 Ohm, amplitude is 2/Tw times the integral
.meas tran pout_high_dbm param='10*log10(10*(ant_high_cos^2+ant_high_sin^2)*(2/3.278689e-9)^2)'
.meas tran pout_low_dbm param='10*log10(10*(ant_low_cos^2+ant_low_sin^2)*(2/3.278689e-9)^2)'
.meas tran pout_straight_dbm param='10*log10(10*(ant_ref_cos^2+ant_ref_sin^2)*(2/3.278689e-9)^2)'
.meas tran range_ratio_db param='pout_high_dbm-pout_low_dbm'
.meas tran high_range_loss_db param='pout_straight_dbm-pout_high_dbm'

* Compare the carrier over two windows of 8 LO periods after 3.4 ns
.meas tran early_high_cos integ par('v(ant_high)*cos(1.533097e10*time)') from=3.4n to=6.678689n
.meas tran early_high_sin integ par('v(ant_high)*sin(1.533097e10*time)') from=3.4n to=6.678689n
.meas tran late_high_cos integ par('v(ant_high)*cos(1.533097e10*time)') from=6.678689n to=9.957377n
.meas tran late_high_sin integ par('v(ant_high)*sin(1.533097e10*time)') from=6.678689n to=9.957377n
.meas tran early_low_cos integ par('v(ant_low)*cos(1.533097e10*time)') from=3.4n to=6.678689n
.meas tran early_low_sin integ par('v(ant_low)*sin(1.533097e10*time)') from=3.4n to=6.678689n
.meas tran late_low_cos integ par('v(ant_low)*cos(1.533097e10*time)') from=6.678689n to=9.957377n
.meas tran late_low_sin integ par('v(ant_low)*sin(1.533097e10*time)') from=6.678689n to=9.957377n
.meas tran settle_high_db param='10*log10((late_high_cos^2+late_high_sin^2)/(early_high_cos^2+early_high_sin^2))'
.meas tran settle_low_db param='10*log10((late_low_cos^2+late_low_sin^2)/(early_low_cos^2+early_low_sin^2))'

* Drain DC levels and the series arm drop
.meas tran drainp_high_v avg v(drainp_high) from=4.918033n to=8.196721n
.meas tran drainn_high_v avg v(drainn_high) from=4.918033n to=8.196721n
.meas tran drainp_low_v avg v(drainp_low) from=4.918033n to=8.196721n
.meas tran drainn_low_v avg v(drainn_low) from=4.918033n to=8.196721n
.meas tran series_drop_p avg par('v(outp_low)-v(drainp_low)') from=4.918033n to=8.196721n
.meas tran series_drop_n avg par('v(outn_low)-v(drainn_low)') from=4.918033n to=8.196721n
.meas tran series_drop_v param='max(series_drop_p,series_drop_n)'

* Midpoint levels in the high range
.meas tran arm_bias_v avg v(xdut_high.arm_bias) from=4.918033n to=8.196721n
.meas tran drain_mid_v avg v(xdut_high.drain_arm_mid) from=4.918033n to=8.196721n
.meas tran out_mid_v avg v(xdut_high.out_arm_mid) from=4.918033n to=8.196721n

* Bypass on-resistance over the series arm
.meas tran bypass_ron avg par('(v(vdd)-v(bypass_test))/1m') from=4.918033n to=8.196721n
.meas tran series_arm_r avg par('(v(vdd)-v(series_test))/1m') from=4.918033n to=8.196721n
.meas tran bypass_ron_ratio param='bypass_ron/series_arm_r'

* Shunt stacks over their arms in the low range, in fundamental
.meas tran drain_stack_cos integ par('(v(drainp_low)-v(xdut_low.drain_arm_p)+v(xdut_low.drain_arm_n)-v(drainn_low))*cos(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran drain_stack_sin integ par('(v(drainp_low)-v(xdut_low.drain_arm_p)+v(xdut_low.drain_arm_n)-v(drainn_low))*sin(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran drain_arm_cos integ par('(v(drainp_low)-v(drainn_low))*cos(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran drain_arm_sin integ par('(v(drainp_low)-v(drainn_low))*sin(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran drain_arm_ron_ratio param='sqrt((drain_stack_cos^2+drain_stack_sin^2)/(drain_arm_cos^2+drain_arm_sin^2))'
.meas tran out_stack_cos integ par('(v(outp_low)-v(xdut_low.out_arm_p)+v(xdut_low.out_arm_n)-v(outn_low))*cos(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran out_stack_sin integ par('(v(outp_low)-v(xdut_low.out_arm_p)+v(xdut_low.out_arm_n)-v(outn_low))*sin(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran out_arm_cos integ par('(v(outp_low)-v(outn_low))*cos(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran out_arm_sin integ par('(v(outp_low)-v(outn_low))*sin(1.533097e10*time)') from=4.918033n to=8.196721n
.meas tran out_arm_ron_ratio param='sqrt((out_stack_cos^2+out_stack_sin^2)/(out_arm_cos^2+out_arm_sin^2))'

* Switch margins, source taken as the higher terminal of each PMOS
.meas tran vth_pmos avg par('v(vdd)-v(vth_gate)') from=4.918033n to=8.196721n

* Bypass switch P
.meas tran bypass_p_on_vgs min par('max(v(drainp_high),v(outp_high))-v(xdut_high.bypass_gp)') from=4.918033n to=8.196721n
.meas tran bypass_p_on_overdrive param='bypass_p_on_vgs-vth_pmos'
.meas tran bypass_p_off_vgs max par('max(v(drainp_low),v(outp_low))-v(xdut_low.bypass_gp)') from=4.918033n to=8.196721n
.meas tran bypass_p_off_margin param='vth_pmos-bypass_p_off_vgs'
.meas tran bypass_p_vgs_high max par('abs(v(xdut_high.bypass_gp)-v(outp_high))') from=4.918033n to=8.196721n
.meas tran bypass_p_vgd_high max par('abs(v(xdut_high.bypass_gp)-v(drainp_high))') from=4.918033n to=8.196721n
.meas tran bypass_p_vds_high max par('abs(v(drainp_high)-v(outp_high))') from=4.918033n to=8.196721n
.meas tran bypass_p_vgs_low max par('abs(v(xdut_low.bypass_gp)-v(outp_low))') from=4.918033n to=8.196721n
.meas tran bypass_p_vgd_low max par('abs(v(xdut_low.bypass_gp)-v(drainp_low))') from=4.918033n to=8.196721n
.meas tran bypass_p_vds_low max par('abs(v(drainp_low)-v(outp_low))') from=4.918033n to=8.196721n
.meas tran bypass_p_vgs_peak param='max(bypass_p_vgs_high,bypass_p_vgs_low)'
.meas tran bypass_p_vgd_peak param='max(bypass_p_vgd_high,bypass_p_vgd_low)'
.meas tran bypass_p_vds_peak param='max(bypass_p_vds_high,bypass_p_vds_low)'

* Bypass switch N
.meas tran bypass_n_on_vgs min par('max(v(drainn_high),v(outn_high))-v(xdut_high.bypass_gn)') from=4.918033n to=8.196721n
.meas tran bypass_n_on_overdrive param='bypass_n_on_vgs-vth_pmos'
.meas tran bypass_n_off_vgs max par('max(v(drainn_low),v(outn_low))-v(xdut_low.bypass_gn)') from=4.918033n to=8.196721n
.meas tran bypass_n_off_margin param='vth_pmos-bypass_n_off_vgs'
.meas tran bypass_n_vgs_high max par('abs(v(xdut_high.bypass_gn)-v(outn_high))') from=4.918033n to=8.196721n
.meas tran bypass_n_vgd_high max par('abs(v(xdut_high.bypass_gn)-v(drainn_high))') from=4.918033n to=8.196721n
.meas tran bypass_n_vds_high max par('abs(v(drainn_high)-v(outn_high))') from=4.918033n to=8.196721n
.meas tran bypass_n_vgs_low max par('abs(v(xdut_low.bypass_gn)-v(outn_low))') from=4.918033n to=8.196721n
.meas tran bypass_n_vgd_low max par('abs(v(xdut_low.bypass_gn)-v(drainn_low))') from=4.918033n to=8.196721n
.meas tran bypass_n_vds_low max par('abs(v(drainn_low)-v(outn_low))') from=4.918033n to=8.196721n
.meas tran bypass_n_vgs_peak param='max(bypass_n_vgs_high,bypass_n_vgs_low)'
.meas tran bypass_n_vgd_peak param='max(bypass_n_vgd_high,bypass_n_vgd_low)'
.meas tran bypass_n_vds_peak param='max(bypass_n_vds_high,bypass_n_vds_low)'

* Drain arm switch P
.meas tran drain_arm_p_on_vgs min par('max(v(drainp_low),v(xdut_low.drain_arm_p))-v(xdut_low.drain_arm_gp)') from=4.918033n to=8.196721n
.meas tran drain_arm_p_on_overdrive param='drain_arm_p_on_vgs-vth_pmos'
.meas tran drain_arm_p_off_vgs max par('max(v(drainp_high),v(xdut_high.drain_arm_p))-v(xdut_high.drain_arm_gp)') from=4.918033n to=8.196721n
.meas tran drain_arm_p_off_margin param='vth_pmos-drain_arm_p_off_vgs'
.meas tran drain_arm_p_vgs_high max par('abs(v(xdut_high.drain_arm_gp)-v(xdut_high.drain_arm_p))') from=4.918033n to=8.196721n
.meas tran drain_arm_p_vgd_high max par('abs(v(xdut_high.drain_arm_gp)-v(drainp_high))') from=4.918033n to=8.196721n
.meas tran drain_arm_p_vds_high max par('abs(v(drainp_high)-v(xdut_high.drain_arm_p))') from=4.918033n to=8.196721n
.meas tran drain_arm_p_vgs_low max par('abs(v(xdut_low.drain_arm_gp)-v(xdut_low.drain_arm_p))') from=4.918033n to=8.196721n
.meas tran drain_arm_p_vgd_low max par('abs(v(xdut_low.drain_arm_gp)-v(drainp_low))') from=4.918033n to=8.196721n
.meas tran drain_arm_p_vds_low max par('abs(v(drainp_low)-v(xdut_low.drain_arm_p))') from=4.918033n to=8.196721n
.meas tran drain_arm_p_vgs_peak param='max(drain_arm_p_vgs_high,drain_arm_p_vgs_low)'
.meas tran drain_arm_p_vgd_peak param='max(drain_arm_p_vgd_high,drain_arm_p_vgd_low)'
.meas tran drain_arm_p_vds_peak param='max(drain_arm_p_vds_high,drain_arm_p_vds_low)'

* Drain arm switch N
.meas tran drain_arm_n_on_vgs min par('max(v(drainn_low),v(xdut_low.drain_arm_n))-v(xdut_low.drain_arm_gn)') from=4.918033n to=8.196721n
.meas tran drain_arm_n_on_overdrive param='drain_arm_n_on_vgs-vth_pmos'
.meas tran drain_arm_n_off_vgs max par('max(v(drainn_high),v(xdut_high.drain_arm_n))-v(xdut_high.drain_arm_gn)') from=4.918033n to=8.196721n
.meas tran drain_arm_n_off_margin param='vth_pmos-drain_arm_n_off_vgs'
.meas tran drain_arm_n_vgs_high max par('abs(v(xdut_high.drain_arm_gn)-v(xdut_high.drain_arm_n))') from=4.918033n to=8.196721n
.meas tran drain_arm_n_vgd_high max par('abs(v(xdut_high.drain_arm_gn)-v(drainn_high))') from=4.918033n to=8.196721n
.meas tran drain_arm_n_vds_high max par('abs(v(drainn_high)-v(xdut_high.drain_arm_n))') from=4.918033n to=8.196721n
.meas tran drain_arm_n_vgs_low max par('abs(v(xdut_low.drain_arm_gn)-v(xdut_low.drain_arm_n))') from=4.918033n to=8.196721n
.meas tran drain_arm_n_vgd_low max par('abs(v(xdut_low.drain_arm_gn)-v(drainn_low))') from=4.918033n to=8.196721n
.meas tran drain_arm_n_vds_low max par('abs(v(drainn_low)-v(xdut_low.drain_arm_n))') from=4.918033n to=8.196721n
.meas tran drain_arm_n_vgs_peak param='max(drain_arm_n_vgs_high,drain_arm_n_vgs_low)'
.meas tran drain_arm_n_vgd_peak param='max(drain_arm_n_vgd_high,drain_arm_n_vgd_low)'
.meas tran drain_arm_n_vds_peak param='max(drain_arm_n_vds_high,drain_arm_n_vds_low)'

* Balun arm switch P
.meas tran out_arm_p_on_vgs min par('max(v(outp_low),v(xdut_low.out_arm_p))-v(xdut_low.out_arm_gp)') from=4.918033n to=8.196721n
.meas tran out_arm_p_on_overdrive param='out_arm_p_on_vgs-vth_pmos'
.meas tran out_arm_p_off_vgs max par('max(v(outp_high),v(xdut_high.out_arm_p))-v(xdut_high.out_arm_gp)') from=4.918033n to=8.196721n
.meas tran out_arm_p_off_margin param='vth_pmos-out_arm_p_off_vgs'
.meas tran out_arm_p_vgs_high max par('abs(v(xdut_high.out_arm_gp)-v(xdut_high.out_arm_p))') from=4.918033n to=8.196721n
.meas tran out_arm_p_vgd_high max par('abs(v(xdut_high.out_arm_gp)-v(outp_high))') from=4.918033n to=8.196721n
.meas tran out_arm_p_vds_high max par('abs(v(outp_high)-v(xdut_high.out_arm_p))') from=4.918033n to=8.196721n
.meas tran out_arm_p_vgs_low max par('abs(v(xdut_low.out_arm_gp)-v(xdut_low.out_arm_p))') from=4.918033n to=8.196721n
.meas tran out_arm_p_vgd_low max par('abs(v(xdut_low.out_arm_gp)-v(outp_low))') from=4.918033n to=8.196721n
.meas tran out_arm_p_vds_low max par('abs(v(outp_low)-v(xdut_low.out_arm_p))') from=4.918033n to=8.196721n
.meas tran out_arm_p_vgs_peak param='max(out_arm_p_vgs_high,out_arm_p_vgs_low)'
.meas tran out_arm_p_vgd_peak param='max(out_arm_p_vgd_high,out_arm_p_vgd_low)'
.meas tran out_arm_p_vds_peak param='max(out_arm_p_vds_high,out_arm_p_vds_low)'

* Balun arm switch N
.meas tran out_arm_n_on_vgs min par('max(v(outn_low),v(xdut_low.out_arm_n))-v(xdut_low.out_arm_gn)') from=4.918033n to=8.196721n
.meas tran out_arm_n_on_overdrive param='out_arm_n_on_vgs-vth_pmos'
.meas tran out_arm_n_off_vgs max par('max(v(outn_high),v(xdut_high.out_arm_n))-v(xdut_high.out_arm_gn)') from=4.918033n to=8.196721n
.meas tran out_arm_n_off_margin param='vth_pmos-out_arm_n_off_vgs'
.meas tran out_arm_n_vgs_high max par('abs(v(xdut_high.out_arm_gn)-v(xdut_high.out_arm_n))') from=4.918033n to=8.196721n
.meas tran out_arm_n_vgd_high max par('abs(v(xdut_high.out_arm_gn)-v(outn_high))') from=4.918033n to=8.196721n
.meas tran out_arm_n_vds_high max par('abs(v(outn_high)-v(xdut_high.out_arm_n))') from=4.918033n to=8.196721n
.meas tran out_arm_n_vgs_low max par('abs(v(xdut_low.out_arm_gn)-v(xdut_low.out_arm_n))') from=4.918033n to=8.196721n
.meas tran out_arm_n_vgd_low max par('abs(v(xdut_low.out_arm_gn)-v(outn_low))') from=4.918033n to=8.196721n
.meas tran out_arm_n_vds_low max par('abs(v(outn_low)-v(xdut_low.out_arm_n))') from=4.918033n to=8.196721n
.meas tran out_arm_n_vgs_peak param='max(out_arm_n_vgs_high,out_arm_n_vgs_low)'
.meas tran out_arm_n_vgd_peak param='max(out_arm_n_vgd_high,out_arm_n_vgd_low)'
.meas tran out_arm_n_vds_peak param='max(out_arm_n_vds_high,out_arm_n_vds_low)'

.end
