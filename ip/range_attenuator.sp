* Jeweltx range attenuator
.subckt range_attenuator VDD VSS EN RANGE DRAINP DRAINN OUTP OUTN

* Invert RANGE for the bypass gates
* Both gate lines take back the current that the switch gates rectify from the
* RF swing. Drivers of 12u/6u hold them within a few mV of the rails.
Xrange_invert_p bypass_gate RANGE VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
Xrange_invert_n bypass_gate RANGE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* Buffer RANGE for the shunt gates
Xrange_buffer_p shunt_gate bypass_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
Xrange_buffer_n shunt_gate bypass_gate VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* Series arms, 30 Ohm per side, 11u wide for the DC current
* They carry the whole stage current in the low range, about 0.18 V at the fast corners.
Xseries_p DRAINP OUTP VSS rppd w=11u l=1.0u b=0
Xseries_n DRAINN OUTN VSS rppd w=11u l=1.0u b=0

* Bypass the series arms, 2.8 Ohm each at typical
* Tie each bypass well to its OUTP or OUTN end. Its junctions then never
* forward-bias at the crest, about 0.5 V above VDD at fast_hot, and the junction
* on the drain side sits across the bypass. Capacitance from the drain to ground
* draws its current through the bypass and costs power.
Xbypass_p DRAINP bypass_gp OUTP OUTP sg13_lv_pmos w=720u l=0.13u ng=144 as=138.3p ad=136.8p ps=785.32u pd=774.72u
Xbypass_n DRAINN bypass_gn OUTN OUTN sg13_lv_pmos w=720u l=0.13u ng=144 as=138.3p ad=136.8p ps=785.32u pd=774.72u

* Feed the bypass gates through 15 kOhm
* An on gate follows its channel through its own 1 pF, so |Vgs| stays at VDD
* over the swing and the resistor takes the whole swing. 15 kOhm keeps that to
* 0.25% of the load power a gate. The gate takes about 35 ns to settle after a
* change of RANGE, but holds its level from the operating point.
Xbypass_rgp bypass_gp bypass_gate VSS rppd w=0.5u l=29u b=0
Xbypass_rgn bypass_gn bypass_gate VSS rppd w=0.5u l=29u b=0

* Drain arm, 220 Ohm differential
* The pi is weighted towards the balun arm, so that the drain arm's switch stays
* small. Its capacitance at the drain would draw current through the bypass.
Xdrain_arm_sp drain_arm_p drain_arm_gp DRAINP DRAINP sg13_lv_pmos w=180u l=0.13u ng=36 as=35.7p ad=34.2p ps=204.28u pd=193.68u
Xdrain_arm_sn drain_arm_n drain_arm_gn DRAINN DRAINN sg13_lv_pmos w=180u l=0.13u ng=36 as=35.7p ad=34.2p ps=204.28u pd=193.68u
Xdrain_arm_rp drain_arm_p drain_arm_mid VSS rppd w=4u l=1.26u b=0
Xdrain_arm_rn drain_arm_n drain_arm_mid VSS rppd w=4u l=1.26u b=0

* Balun arm, 24 Ohm differential
Xout_arm_sp out_arm_p out_arm_gp OUTP OUTP sg13_lv_pmos w=1680u l=0.13u ng=336 as=320.7p ad=319.2p ps=1818.28u pd=1807.68u
Xout_arm_sn out_arm_n out_arm_gn OUTN OUTN sg13_lv_pmos w=1680u l=0.13u ng=336 as=320.7p ad=319.2p ps=1818.28u pd=1807.68u
Xout_arm_rp out_arm_p out_arm_mid VSS rppd w=18.3u l=0.5u b=0
Xout_arm_rn out_arm_n out_arm_mid VSS rppd w=18.3u l=0.5u b=0

* Feed the shunt gates, drain arm through 20 kOhm and balun arm through 8 kOhm
* Each resistor takes 0.8 of the swing, 0.3% of the load power at 8 kOhm. The
* gates take 20 ns and 70 ns to settle after a change of RANGE.
Xdrain_arm_rgp drain_arm_gp shunt_gate VSS rppd w=0.5u l=38.7u b=0
Xdrain_arm_rgn drain_arm_gn shunt_gate VSS rppd w=0.5u l=38.7u b=0
Xout_arm_rgp out_arm_gp shunt_gate VSS rppd w=0.5u l=15.3u b=0
Xout_arm_rgn out_arm_gn shunt_gate VSS rppd w=0.5u l=15.3u b=0

* Couple each shunt gate to its outer end, 0.8 of the swing
* An off switch's well sits at its outer end, so at the crest its |Vgs| is a
* fifth of the swing with no forward body bias. At the trough the arm node is
* the source, held 0.3 V below VDD by the divider.
Xdrain_arm_cp DRAINP drain_arm_gp cap_cmim w=10.7u l=10.7u
Xdrain_arm_cn DRAINN drain_arm_gn cap_cmim w=10.7u l=10.7u
Xout_arm_cp OUTP out_arm_gp cap_cmim w=31.9u l=31.9u
Xout_arm_cn OUTN out_arm_gn cap_cmim w=31.9u l=31.9u

* Cancel the swing on each arm node from the opposite outer end
* An off switch couples its outer end into the arm node through its gate
* overlap and its junction to the well. Left alone, that current flows through
* the arm resistors and cost about 0.2 dB in the high range.
Xdrain_arm_neutral_p drain_arm_p DRAINN cap_cmim w=7.5u l=7.5u
Xdrain_arm_neutral_n drain_arm_n DRAINP cap_cmim w=7.5u l=7.5u
Xout_arm_neutral_p out_arm_p OUTN cap_cmim w=22.9u l=22.9u
Xout_arm_neutral_n out_arm_n OUTP cap_cmim w=22.9u l=22.9u

* Hold the arm midpoints at the divider tap through 200 Ohm
* Each midpoint is a virtual ground for the differential signal, so these
* resistors carry only common mode.
Xdrain_arm_hold drain_arm_mid arm_bias VSS rppd w=2u l=1.27u b=0
Xout_arm_hold out_arm_mid arm_bias VSS rppd w=2u l=1.27u b=0

* Set the midpoints to 0.6 VDD in the high range, 0.4 mW
* An off shunt switch's well sits at its outer end, which lies below the arm node
* at the trough and biases the switch forward. The lower tap keeps 0.16 V of
* margin under its lowered |Vth| at fast_hot, for 0.04 dB of loss there.
* The footers open with EN low or in the low range. The tap then rises towards
* VDD through the top resistor, and in the low range the on arms draw only about
* 0.1 mA from it.
Xbias_top VDD arm_bias VSS rppd w=1u l=5.36u b=0
Xbias_bottom arm_bias bias_foot VSS rppd w=1u l=8.03u b=0
Xbias_footer bias_foot EN bias_range VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xbias_range_footer bias_range shunt_gate VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* Decouple the tap, 1 pF
Xbias_decouple arm_bias VSS cap_cmim w=25.8u l=25.8u

* Tune the primary to 2.44 GHz, 0.15 pF in two halves turned opposite ways to keep P and N alike
* The switch wells on OUTP and OUTN and the drawn wiring supply the rest of the
* tuning. Size this capacitor on the extracted layout with the well junctions
* of ip/jeweltx.sp, because the schematic alone peaks about 0.2 pF low.
Xtune_p OUTP OUTN cap_cmim w=7.0u l=7.0u
Xtune_n OUTN OUTP cap_cmim w=7.0u l=7.0u
.ends range_attenuator
