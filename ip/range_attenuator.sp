* Jeweltx range attenuator
.subckt range_attenuator VDD VSS RANGE DRAINP DRAINN OUTP OUTN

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

* Drain arm halves, 24.7 Ohm each with contacts
Xdrain_arm_rp DRAINP drain_arm_p VSS rppd w=10u l=0.68u b=0
Xdrain_arm_rn DRAINN drain_arm_n VSS rppd w=10u l=0.68u b=0

* Switch the drain arm at its midpoint, stack of 5.5 Ohm at typical for a 54.8 Ohm arm
Xdrain_arm_sp drain_arm_p drain_arm_gp drain_arm_mid VDD sg13_lv_pmos w=740u l=0.13u ng=148 as=142.1p ad=140.6p ps=806.84u pd=796.24u
Xdrain_arm_sn drain_arm_n drain_arm_gn drain_arm_mid VDD sg13_lv_pmos w=740u l=0.13u ng=148 as=142.1p ad=140.6p ps=806.84u pd=796.24u

* Balun arm halves, 23.5 Ohm each with contacts
Xout_arm_rp OUTP out_arm_p VSS rppd w=10u l=0.635u b=0
Xout_arm_rn OUTN out_arm_n VSS rppd w=10u l=0.635u b=0

* Switch the balun arm at its midpoint, stack of 5.3 Ohm at typical for a 52.3 Ohm arm
Xout_arm_sp out_arm_p out_arm_gp out_arm_mid VDD sg13_lv_pmos w=770u l=0.13u ng=154 as=147.8p ad=146.3p ps=839.12u pd=828.52u
Xout_arm_sn out_arm_n out_arm_gn out_arm_mid VDD sg13_lv_pmos w=770u l=0.13u ng=154 as=147.8p ad=146.3p ps=839.12u pd=828.52u

* Hold the shunt midpoints at VDD
* An off stack's midpoint otherwise floats and is pumped above VDD at the crests
* at fast_hot, and it drifts for tens of ns. The midpoint is a virtual ground
* for the differential signal, so these resistors carry only common mode.
Xdrain_arm_hold drain_arm_mid VDD VSS rppd w=0.5u l=1.65u b=0
Xout_arm_hold out_arm_mid VDD VSS rppd w=0.5u l=1.65u b=0

* Feed every switch gate through 1 kOhm so that it follows the RF swing
* Its time constant with the switch gate, about 0.7 ns, is ten times the RF period
* over 2 pi and short enough that the gates settle within the bench's 3 ns.
Xbypass_rgp bypass_gp bypass_gate VSS rppd w=0.5u l=1.65u b=0
Xbypass_rgn bypass_gn bypass_gate VSS rppd w=0.5u l=1.65u b=0
Xdrain_arm_rgp drain_arm_gp shunt_gate VSS rppd w=0.5u l=1.65u b=0
Xdrain_arm_rgn drain_arm_gn shunt_gate VSS rppd w=0.5u l=1.65u b=0
Xout_arm_rgp out_arm_gp shunt_gate VSS rppd w=0.5u l=1.65u b=0
Xout_arm_rgn out_arm_gn shunt_gate VSS rppd w=0.5u l=1.65u b=0

* Tune the primary to 2.44 GHz, 0.73 pF in two halves turned opposite ways to keep P and N alike
Xtune_p OUTP OUTN cap_cmim w=15.5u l=15.5u
Xtune_n OUTN OUTP cap_cmim w=15.5u l=15.5u
.ends range_attenuator
