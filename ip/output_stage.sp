* Jeweltx output stage
.subckt output_stage VDD VSS
+ GATEP0 GATEP1 GATEP2 GATEP3 GATEP4 GATEP5 GATEP6 GATEP7 GATEP8 GATEP9 GATEP10 GATEP11 GATEP12 GATEP13 GATEP14
+ GATEN0 GATEN1 GATEN2 GATEN3 GATEN4 GATEN5 GATEN6 GATEN7 GATEN8 GATEN9 GATEN10 GATEN11 GATEN12 GATEN13 GATEN14
+ CODE0 CODE1 CODE2 CODE3 VCAS DRAINP DRAINN

* Each group's cascode gates go to VCAS with CODE high and park at VDD with CODE low.
* A parked group's LO transistors are held off by lo_buffer, so the node under a
* parked cascode rests near VDD less a threshold and no parked device sees the crest.
* The pass gate's PMOS sits in an n-well tied to its own cascode gate node, which keeps
* its junctions reverse-biased with the gate parked at VDD and VCAS at VSS. Its width
* follows the group's gate capacitance, so that every group's gate node settles within
* 1 ns at slow_cold, where the PMOS has only about 0.1 V of overdrive.

* Switch group 0
Xcode_p0 code_b0 CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcode_n0 code_b0 CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpass_n0 cascode_gate0 CODE0 VCAS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xpass_p0 cascode_gate0 code_b0 VCAS cascode_gate0 sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xpark0 cascode_gate0 CODE0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Switch group 1
Xcode_p1 code_b1 CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcode_n1 code_b1 CODE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpass_n1 cascode_gate1 CODE1 VCAS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xpass_p1 cascode_gate1 code_b1 VCAS cascode_gate1 sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.9u pd=14.3u
Xpark1 cascode_gate1 CODE1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Switch group 2
Xcode_p2 code_b2 CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcode_n2 code_b2 CODE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpass_n2 cascode_gate2 CODE2 VCAS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.9u pd=14.3u
Xpass_p2 cascode_gate2 code_b2 VCAS cascode_gate2 sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xpark2 cascode_gate2 CODE2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Switch group 3
Xcode_p3 code_b3 CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcode_n3 code_b3 CODE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpass_n3 cascode_gate3 CODE3 VCAS VSS sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xpass_p3 cascode_gate3 code_b3 VCAS cascode_gate3 sg13_lv_pmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.7u pd=57.1u
Xpark3 cascode_gate3 CODE3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* Unit cells, 15 a half in groups of 1, 2, 4 and 8
* The LO transistor (6u/0.13u) drops under 0.1 V in triode at the fast corner's
* 0.8 mA. The cascode (24u/0.3u) runs near threshold, which keeps VCAS close to
* 0.6 V at every corner, and its 0.3 um length lets the unit current follow the
* replica with the drain at VDD rather than at VCAS.

* Build the P half
Xlo_p0 unit_p0 GATEP0 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p0 DRAINP cascode_gate0 unit_p0 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p1 unit_p1 GATEP1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p1 DRAINP cascode_gate1 unit_p1 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p2 unit_p2 GATEP2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p2 DRAINP cascode_gate1 unit_p2 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p3 unit_p3 GATEP3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p3 DRAINP cascode_gate2 unit_p3 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p4 unit_p4 GATEP4 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p4 DRAINP cascode_gate2 unit_p4 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p5 unit_p5 GATEP5 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p5 DRAINP cascode_gate2 unit_p5 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p6 unit_p6 GATEP6 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p6 DRAINP cascode_gate2 unit_p6 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p7 unit_p7 GATEP7 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p7 DRAINP cascode_gate3 unit_p7 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p8 unit_p8 GATEP8 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p8 DRAINP cascode_gate3 unit_p8 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p9 unit_p9 GATEP9 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p9 DRAINP cascode_gate3 unit_p9 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p10 unit_p10 GATEP10 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p10 DRAINP cascode_gate3 unit_p10 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p11 unit_p11 GATEP11 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p11 DRAINP cascode_gate3 unit_p11 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p12 unit_p12 GATEP12 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p12 DRAINP cascode_gate3 unit_p12 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p13 unit_p13 GATEP13 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p13 DRAINP cascode_gate3 unit_p13 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_p14 unit_p14 GATEP14 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_p14 DRAINP cascode_gate3 unit_p14 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u

* Build the N half
Xlo_n0 unit_n0 GATEN0 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n0 DRAINN cascode_gate0 unit_n0 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n1 unit_n1 GATEN1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n1 DRAINN cascode_gate1 unit_n1 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n2 unit_n2 GATEN2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n2 DRAINN cascode_gate1 unit_n2 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n3 unit_n3 GATEN3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n3 DRAINN cascode_gate2 unit_n3 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n4 unit_n4 GATEN4 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n4 DRAINN cascode_gate2 unit_n4 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n5 unit_n5 GATEN5 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n5 DRAINN cascode_gate2 unit_n5 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n6 unit_n6 GATEN6 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n6 DRAINN cascode_gate2 unit_n6 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n7 unit_n7 GATEN7 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n7 DRAINN cascode_gate3 unit_n7 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n8 unit_n8 GATEN8 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n8 DRAINN cascode_gate3 unit_n8 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n9 unit_n9 GATEN9 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n9 DRAINN cascode_gate3 unit_n9 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n10 unit_n10 GATEN10 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n10 DRAINN cascode_gate3 unit_n10 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n11 unit_n11 GATEN11 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n11 DRAINN cascode_gate3 unit_n11 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n12 unit_n12 GATEN12 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n12 DRAINN cascode_gate3 unit_n12 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n13 unit_n13 GATEN13 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n13 DRAINN cascode_gate3 unit_n13 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xlo_n14 unit_n14 GATEN14 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcascode_n14 DRAINN cascode_gate3 unit_n14 VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u

.ends output_stage
