Jeweltx LO buffer bench: skew, duty cycle, edges, replica drive, power per code and parked gates, loaded by the real output stage
.option num_threads=1

* LO: 2.44 GHz, 0 to vdd, 30 ps 10-90% edges (37.5 ps 0-100%), 50 Ohm per side, LON late by lo_skew.
* The control section repeats per, tdel and the measuring window; keep them in step.
.param per={1/2.44e9} tedge=37.5p tdel=100p
.param lo_skew=5p en_on=1
.param code0_on=1 code1_on=1 code2_on=1 code3_on=1

* Supplies; the buffer has its own source so that its power is measured alone
Vsupply vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Ven en 0 {en_on*vdd}
Vcode0 code0 0 {code0_on*vdd}
Vcode1 code1 0 {code1_on*vdd}
Vcode2 code2 0 {code2_on*vdd}
Vcode3 code3 0 {code3_on*vdd}

* LO sources behind 50 Ohm per side
Vlop lop_src 0 PULSE(0 {vdd} {tdel} {tedge} {tedge} {per/2-tedge} {per})
Vlon lon_src 0 PULSE({vdd} 0 {tdel+lo_skew} {tedge} {tedge} {per/2-tedge} {per})
Rlop lop_src lop 50
Rlon lon_src lon 50

* The block
Xbuffer vdd_buf 0 en code0 code1 code2 code3 lop lon
+ gatep0 gatep1 gatep2 gatep3 gatep4 gatep5 gatep6 gatep7 gatep8 gatep9 gatep10 gatep11 gatep12 gatep13 gatep14
+ gaten0 gaten1 gaten2 gaten3 gaten4 gaten5 gaten6 gaten7 gaten8 gaten9 gaten10 gaten11 gaten12 gaten13 gaten14
+ replicap replican lo_buffer

* Its real load: the output stage at code 15 with the drains held at vdd, and its cascode bias.
* The stage stays at code 15 in every run, so that only the buffer's gating changes.
Xbias vdd 0 en vcas replicap replican cascode_bias
Xstage vdd 0
+ gatep0 gatep1 gatep2 gatep3 gatep4 gatep5 gatep6 gatep7 gatep8 gatep9 gatep10 gatep11 gatep12 gatep13 gatep14
+ gaten0 gaten1 gaten2 gaten3 gaten4 gaten5 gaten6 gaten7 gaten8 gaten9 gaten10 gaten11 gaten12 gaten13 gaten14
+ vdd vdd vdd vdd vcas drainp drainn output_stage
Vdrainp drainp 0 {vdd}
Vdrainn drainn 0 {vdd}

* Estimated wire load, 4 fF on every GATE net, as at the top level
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
* The replica gate nets, as at the top level: 4 fF of wire and the 2 fF that a unit gate
* carries inside the drawn stage
Xwire_replicap replicap 0 cparasitic c=6f
Xwire_replican replican 0 cparasitic c=6f

.control
save v(vdd) v(lop) v(gatep0) v(gaten0) v(gatep14) v(gaten14) v(replicap) v(replican) i(vbuf)

* Run 1: EN high, LON 5 ps late. Measured over nper LO periods from t0, after 4 periods of start-up.
* Each period: the first GATEP rise after t0 + k*per, the GATEN fall that opposes it (searched
* from a quarter period before), the GATEP fall after it and the GATEN rise that opposes that.
* No edge position is assumed, so the chain delay may be anything.
tran 0.5p 4.7n 0 1p
let per = 1/2.44e9
let tdel = 100e-12
let nper = 6
let t0 = tdel + 4*per
let t1 = t0 + nper*per
meas tran vsup find v(vdd) at=$&t0
let vh = vsup/2
let k = 0
let sum_r = 0
let sum_f = 0
let sum_dp = 0
let sum_dn = 0
let sum_u = 0
while k < nper
  let tk = t0 + k*per
  meas tran tpr when v(gatep0)=$&vh rise=1 td=$&tk
  let tq = tpr - per/4
  meas tran tnf when v(gaten0)=$&vh fall=1 td=$&tq
  meas tran tpf when v(gatep0)=$&vh fall=1 td=$&tpr
  let tq = tpf - per/4
  meas tran tnr when v(gaten0)=$&vh rise=1 td=$&tq
  meas tran tnf2 when v(gaten0)=$&vh fall=1 td=$&tnr
  let tq = tpr - per/4
  meas tran tur when v(gatep14)=$&vh rise=1 td=$&tq
  let sum_r = sum_r + tnf - tpr
  let sum_f = sum_f + tnr - tpf
  let sum_dp = sum_dp + tpf - tpr
  let sum_dn = sum_dn + tnf2 - tnr
  let sum_u = sum_u + abs(tur - tpr)
  let k = k + 1
end
* GATEN edge minus the opposite GATEP edge, signed like the pins' skew (LON late is +)
let skew_rise_ps = 1e12*sum_r/nper
let skew_fall_ps = 1e12*sum_f/nper
let skew_ps = (skew_rise_ps + skew_fall_ps)/2
* Judge each edge pair apart, because opposite edge skews cancel in skew_ps
let skew_edge_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
let skew_abs_ps = abs(skew_ps)
let skew_cut = 5/skew_abs_ps
let duty_p_pct = 100*sum_dp/(nper*per)
let duty_n_pct = 100*sum_dn/(nper*per)
let duty_difference_pct = duty_p_pct - duty_n_pct
let unit_spread_ps = 1e12*sum_u/nper
meas tran t_pin when v(lop)=$&vh rise=1 td=$&t0
meas tran t_gate when v(gatep0)=$&vh rise=1 td=$&t_pin
let delay_ps = 1e12*(t_gate - t_pin)
meas tran ibuf avg i(vbuf) from=$&t0 to=$&t1
let buffer_mw = -1e3*ibuf*vsup
meas tran gate_max_v max v(gatep0) from=$&t0 to=$&t1
meas tran gate_min_v min v(gatep0) from=$&t0 to=$&t1
let v20 = 0.2*vsup
let v80 = 0.8*vsup
meas tran t20r when v(gatep0)=$&v20 rise=1 td=$&t0
meas tran t80r when v(gatep0)=$&v80 rise=1 td=$&t20r
meas tran t80f when v(gatep0)=$&v80 fall=1 td=$&t80r
meas tran t20f when v(gatep0)=$&v20 fall=1 td=$&t80f
let gate_rise_ps = 1e12*(t80r - t20r)
let gate_fall_ps = 1e12*(t20f - t80f)
print skew_rise_ps skew_fall_ps skew_edge_ps skew_ps skew_abs_ps skew_cut
print duty_p_pct duty_n_pct duty_difference_pct unit_spread_ps delay_ps buffer_mw
print gate_max_v gate_min_v gate_rise_ps gate_fall_ps

* Replica gate against the unit gate, in the same window
meas tran replica_max_v max v(replicap) from=$&t0 to=$&t1
meas tran r20r when v(replicap)=$&v20 rise=1 td=$&t0
meas tran r80r when v(replicap)=$&v80 rise=1 td=$&r20r
meas tran r80f when v(replicap)=$&v80 fall=1 td=$&r80r
meas tran r20f when v(replicap)=$&v20 fall=1 td=$&r80f
meas tran rhr when v(replicap)=$&vh rise=1 td=$&t0
meas tran rhf when v(replicap)=$&vh fall=1 td=$&rhr
meas tran rhr2 when v(replicap)=$&vh rise=1 td=$&rhf
let replica_rise_ps = 1e12*(r80r - r20r)
let replica_fall_ps = 1e12*(r20f - r80f)
let replica_duty_pct = 100*(rhf - rhr)/(rhr2 - rhr)
let replica_rise_error_ps = replica_rise_ps - gate_rise_ps
let replica_fall_error_ps = replica_fall_ps - gate_fall_ps
let replica_max_error_v = replica_max_v - gate_max_v
let replica_duty_error_pct = replica_duty_pct - duty_p_pct
print replica_rise_ps replica_fall_ps replica_max_v replica_duty_pct
print replica_rise_error_ps replica_fall_error_ps replica_max_error_v replica_duty_error_pct

* Run 2: no skew at the pins, for the residual that the buffer adds by itself
alterparam lo_skew=0
reset
tran 0.5p 4.7n 0 1p
let per = 1/2.44e9
let tdel = 100e-12
let nper = 6
let t0 = tdel + 4*per
meas tran vsup find v(vdd) at=$&t0
let vh = vsup/2
let k = 0
let sum_r = 0
let sum_f = 0
while k < nper
  let tk = t0 + k*per
  meas tran tpr when v(gatep0)=$&vh rise=1 td=$&tk
  let tq = tpr - per/4
  meas tran tnf when v(gaten0)=$&vh fall=1 td=$&tq
  meas tran tpf when v(gatep0)=$&vh fall=1 td=$&tpr
  let tq = tpf - per/4
  meas tran tnr when v(gaten0)=$&vh rise=1 td=$&tq
  let sum_r = sum_r + tnf - tpr
  let sum_f = sum_f + tnr - tpf
  let k = k + 1
end
let skew0_ps = 1e12*(sum_r + sum_f)/(2*nper)
let skew0_abs_ps = abs(skew0_ps)
print skew0_ps skew0_abs_ps

* Run 3: EN low from the operating point, LO running (5 ps skew); block supply current over whole periods
alterparam lo_skew=5p
alterparam en_on=0
reset
tran 1p 2.2n
let per = 1/2.44e9
let tdel = 100e-12
let t0 = tdel + 2*per
let t1 = t0 + 4*per
meas tran ioff avg i(vbuf) from=$&t0 to=$&t1
let buffer_off_ua = -1e6*ioff
* Read both halves, because a floating pair can hold one half's gates up alone
meas tran gate_off_p_v max v(gatep0) from=$&t0 to=$&t1
meas tran gate_off_n_v max v(gaten0) from=$&t0 to=$&t1
meas tran replica_off_p_v max v(replicap) from=$&t0 to=$&t1
meas tran replica_off_n_v max v(replican) from=$&t0 to=$&t1
let gate_off_max_v = max(gate_off_p_v, gate_off_n_v)
let replica_off_max_v = max(replica_off_p_v, replica_off_n_v)
print buffer_off_ua gate_off_max_v replica_off_max_v

* Run 4: code 14, group 0 parked; its gate must stay low while the others switch
alterparam en_on=1
alterparam code0_on=0
reset
tran 1p 2.2n
let per = 1/2.44e9
let tdel = 100e-12
let t0 = tdel + 2*per
let t1 = t0 + 4*per
meas tran vsup find v(vdd) at=$&t0
meas tran icode14 avg i(vbuf) from=$&t0 to=$&t1
meas tran gate_parked_max_v max v(gatep0) from=$&t0 to=$&t1
meas tran gate_on_max_v max v(gatep14) from=$&t0 to=$&t1
let buffer_code14_mw = -1e3*icode14*vsup
print buffer_code14_mw gate_parked_max_v gate_on_max_v

* Run 5: code 0, every unit gate parked, the replica gates still switching
alterparam code1_on=0
alterparam code2_on=0
alterparam code3_on=0
reset
tran 1p 2.2n
let per = 1/2.44e9
let tdel = 100e-12
let t0 = tdel + 2*per
let t1 = t0 + 4*per
meas tran vsup find v(vdd) at=$&t0
meas tran icode0 avg i(vbuf) from=$&t0 to=$&t1
meas tran gate_code0_max_v max v(gatep14) from=$&t0 to=$&t1
meas tran replica_code0_max_v max v(replicap) from=$&t0 to=$&t1
let buffer_code0_mw = -1e3*icode0*vsup
print buffer_code0_mw gate_code0_max_v replica_code0_max_v
.endc
