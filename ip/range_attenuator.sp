* Jeweltx range attenuator
.subckt range_attenuator VDD VSS EN RANGE DRAINP DRAINN OUTP OUTN

* Invert RANGE for the bypass gates
* Both gate drivers take back the current that the switch gates rectify from the
* RF swing, and a few kOhm of output resistance behind 3 pF of gates settled in
* 25 ns. At 12u/6u they settle within 1 ns.
Xrange_invert_p bypass_gate RANGE VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.9u pd=14.3u
Xrange_invert_n bypass_gate RANGE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* Buffer RANGE for the shunt gates
Xrange_buffer_p shunt_gate bypass_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.9u pd=14.3u
Xrange_buffer_n shunt_gate bypass_gate VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* Series arms, 33 Ohm per side with contacts, 10u wide for the DC current
Xseries_p DRAINP OUTP VSS rppd w=10u l=1.0u b=0
Xseries_n DRAINN OUTN VSS rppd w=10u l=1.0u b=0

* Bypass the series arms, 2.8 Ohm each at typical
Xbypass_p DRAINP bypass_gp OUTP VDD sg13_lv_pmos w=720u l=0.13u ng=144 as=138.3p ad=136.8p ps=785.32u pd=774.72u
Xbypass_n DRAINN bypass_gn OUTN VDD sg13_lv_pmos w=720u l=0.13u ng=144 as=138.3p ad=136.8p ps=785.32u pd=774.72u

* Switch the drain arm at its ends, 54.8 Ohm with a stack of 5.5 Ohm at VDD
* Put the switches on the drains and the resistors between them. An off
* switch then loads the drain as a plain capacitance that the tuning absorbs,
* where between two arm halves it drew its current through them and cost 0.5 dB.
Xdrain_arm_sp DRAINP drain_arm_gp drain_arm_p VDD sg13_lv_pmos w=740u l=0.13u ng=148 as=142.1p ad=140.6p ps=806.84u pd=796.24u
Xdrain_arm_sn DRAINN drain_arm_gn drain_arm_n VDD sg13_lv_pmos w=740u l=0.13u ng=148 as=142.1p ad=140.6p ps=806.84u pd=796.24u

* Drain arm halves, 24.7 Ohm each with contacts
Xdrain_arm_rp drain_arm_p drain_arm_mid VSS rppd w=10u l=0.68u b=0
Xdrain_arm_rn drain_arm_n drain_arm_mid VSS rppd w=10u l=0.68u b=0

* Switch the balun arm at its ends, 52.3 Ohm with a stack of 5.3 Ohm at VDD
Xout_arm_sp OUTP out_arm_gp out_arm_p VDD sg13_lv_pmos w=770u l=0.13u ng=154 as=147.8p ad=146.3p ps=839.12u pd=828.52u
Xout_arm_sn OUTN out_arm_gn out_arm_n VDD sg13_lv_pmos w=770u l=0.13u ng=154 as=147.8p ad=146.3p ps=839.12u pd=828.52u

* Balun arm halves, 23.5 Ohm each with contacts
Xout_arm_rp out_arm_p out_arm_mid VSS rppd w=10u l=0.635u b=0
Xout_arm_rn out_arm_n out_arm_mid VSS rppd w=10u l=0.635u b=0

* Hold the arm midpoints at VDD through 1 kOhm
* Between two off switches the midpoint otherwise floats and is pumped at the
* crests. It is a virtual ground for the differential signal, so these
* resistors carry only common mode.
Xdrain_arm_hold drain_arm_mid VDD VSS rppd w=0.5u l=1.65u b=0
Xout_arm_hold out_arm_mid VDD VSS rppd w=0.5u l=1.65u b=0

* Feed the shunt gates through 1 kOhm, 0.8 ns off and 1.2 ns on
Xdrain_arm_rgp drain_arm_gp shunt_gate VSS rppd w=0.5u l=1.65u b=0
Xdrain_arm_rgn drain_arm_gn shunt_gate VSS rppd w=0.5u l=1.65u b=0
Xout_arm_rgp out_arm_gp shunt_gate VSS rppd w=0.5u l=1.65u b=0
Xout_arm_rgn out_arm_gn shunt_gate VSS rppd w=0.5u l=1.65u b=0

* Couple each shunt gate to its outer end, 0.15 pF
* Tilt an off gate towards the drain or balun node, about 0.6 of its swing.
* With the gate halfway, the crest at fast_hot came within 0.05 V of |Vth|.
Xdrain_arm_cp DRAINP drain_arm_gp cap_cmim w=10u l=10u
Xdrain_arm_cn DRAINN drain_arm_gn cap_cmim w=10u l=10u
Xout_arm_cp OUTP out_arm_gp cap_cmim w=10u l=10u
Xout_arm_cn OUTN out_arm_gn cap_cmim w=10u l=10u

* Feed the bypass gates through 570 Ohm, 1 ns with the coupling below
Xbypass_rgp bypass_gp bypass_gate VSS rppd w=0.5u l=0.85u b=0
Xbypass_rgn bypass_gn bypass_gate VSS rppd w=0.5u l=0.85u b=0

* Couple the bypass gates to each other, 0.35 pF in two halves turned opposite ways
* Hold each bypass gate to about 0.7 of its channel's swing. A gate that follows
* fully puts the whole swing across its resistor, which cost 0.5 dB at 1 kOhm.
* Vgs then peaks at 1.48 V at fast_cold.
Xbypass_cp bypass_gp bypass_gn cap_cmim w=10.7u l=10.7u
Xbypass_cn bypass_gn bypass_gp cap_cmim w=10.7u l=10.7u

* Tune the primary to 2.44 GHz, 0.47 pF in two halves turned opposite ways to keep P and N alike
Xtune_p OUTP OUTN cap_cmim w=12.5u l=12.5u
Xtune_n OUTN OUTP cap_cmim w=12.5u l=12.5u
.ends range_attenuator
