* Jeweltx LO buffer
.subckt lo_buffer VDD VSS EN CODE0 CODE1 CODE2 CODE3 LOP LON
+ GATEP0 GATEP1 GATEP2 GATEP3 GATEP4 GATEP5 GATEP6 GATEP7 GATEP8 GATEP9 GATEP10 GATEP11 GATEP12 GATEP13 GATEP14
+ GATEN0 GATEN1 GATEN2 GATEN3 GATEN4 GATEN5 GATEN6 GATEN7 GATEN8 GATEN9 GATEN10 GATEN11 GATEN12 GATEN13 GATEN14
+ REPLICAP REPLICAN

* Invert EN for the header
Xenable_p enable_b EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xenable_n enable_b EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Supply the cross-coupled inverters only with EN high
* Parked chains sit at equal levels, so without both the header and the footer
* every pair would fight a chain stage through one of its devices.
Xcross_header cross_supply enable_b VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
Xcross_footer cross_ground EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* Invert the code bits
* One inverter a bit drives the headers and clamps of both halves, so that both see one level.
Xcode_p0 code_b0 CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcode_n0 code_b0 CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcode_p1 code_b1 CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcode_n1 code_b1 CODE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcode_p2 code_b2 CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcode_n2 code_b2 CODE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcode_p3 code_b3 CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcode_n3 code_b3 CODE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Build the P chain
* NAND with LO on the bottom device, so a parked buffer's LO toggles only the stack node
* Its gates hang on the LO pins, so its width costs no supply power. It is three times the
* first cut because its output edge sets how far the second stage's threshold mismatch
* moves the duty cycle of one half against the other, which is what turns into HD2.
* Keep the EN PMOS as wide as the LO PMOS. With EN low the pairs' rails float, and a 2u
* EN PMOS let a pair pull nand_n down, so that the N gates rose in the operating point.
Xnand_lo_pp nand_p LOP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
Xnand_enable_pp nand_p EN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
Xnand_enable_np nand_p EN stack_p VSS sg13_lv_nmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
Xnand_lo_np stack_p LOP VSS VSS sg13_lv_nmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
* Second stage, fan-out of about 2 into the third
* It is 1.3 times the first cut, for the same reason as the NAND, and costs 0.06 mW at tt.
* Its PMOS width trims the balance of rise and fall delay through the chain, which shows
* as skew between opposite edges. One percent of width moves it by 0.37 ps at slow_cold.
Xsecond_pp second_p nand_p VDD VDD sg13_lv_pmos w=9.88u l=0.13u ng=5 as=2.1736p ad=2.1736p ps=14.056u pd=14.056u
Xsecond_np second_p nand_p VSS VSS sg13_lv_nmos w=4.55u l=0.13u ng=2 as=1.547p ad=0.8645p ps=10.46u pd=5.31u
* Third stage, shared by the 15 unit drivers and the replica driver of the half
* Its falling edge starts every unit gate's rise and its rising edge every fall, so its
* speed at slow_cold sets both how square the gates are and how far a driver's offset
* moves an edge. It drives a fan-out of about 3.
Xthird_pp third_p second_p VDD VDD sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
Xthird_np third_p second_p VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
* Head each group's unit drivers
* Each header is 8 times the driver PMOS's 3u for every unit of its group.
* Headers of 3 times the driver PMOS slowed the unit gate's rise at slow_cold by 6 ps,
* and since a header never switches, its size costs area only.
Xheader_p0 supply_p0 code_b0 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
Xheader_p1 supply_p1 code_b1 VDD VDD sg13_lv_pmos w=48u l=0.13u ng=20 as=9.84p ad=9.12p ps=61u pd=55.6u
Xheader_p2 supply_p2 code_b2 VDD VDD sg13_lv_pmos w=96u l=0.13u ng=40 as=18.96p ad=18.24p ps=116.6u pd=111.2u
Xheader_p3 supply_p3 code_b3 VDD VDD sg13_lv_pmos w=192u l=0.13u ng=80 as=37.2p ad=36.48p ps=227.8u pd=222.4u
* Drive the unit gates, one driver and one clamp a gate
* Make the driver NMOS 0.155 um long. At 0.13 um the halo raises its threshold much more
* at cold than at hot, and the balance of rise and fall delay drifted by 0.8 ps from the
* cold corners to the hot ones. With 0.155 um it stays within 0.5 ps at every corner.
* The clamp holds the gate low while its group is parked.
Xunit_pp0 GATEP0 third_p supply_p0 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np0 GATEP0 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p0 GATEP0 code_b0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp1 GATEP1 third_p supply_p1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np1 GATEP1 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p1 GATEP1 code_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp2 GATEP2 third_p supply_p1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np2 GATEP2 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p2 GATEP2 code_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp3 GATEP3 third_p supply_p2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np3 GATEP3 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p3 GATEP3 code_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp4 GATEP4 third_p supply_p2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np4 GATEP4 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p4 GATEP4 code_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp5 GATEP5 third_p supply_p2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np5 GATEP5 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p5 GATEP5 code_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp6 GATEP6 third_p supply_p2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np6 GATEP6 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p6 GATEP6 code_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp7 GATEP7 third_p supply_p3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np7 GATEP7 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p7 GATEP7 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp8 GATEP8 third_p supply_p3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np8 GATEP8 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p8 GATEP8 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp9 GATEP9 third_p supply_p3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np9 GATEP9 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p9 GATEP9 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp10 GATEP10 third_p supply_p3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np10 GATEP10 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p10 GATEP10 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp11 GATEP11 third_p supply_p3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np11 GATEP11 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p11 GATEP11 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp12 GATEP12 third_p supply_p3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np12 GATEP12 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p12 GATEP12 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp13 GATEP13 third_p supply_p3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np13 GATEP13 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p13 GATEP13 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pp14 GATEP14 third_p supply_p3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_np14 GATEP14 third_p VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_p14 GATEP14 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Drive the bias replica's LO gate
* The replica gate carries a full-size LO transistor and 6 fF, a little more than a drawn
* unit gate, so its driver is a unit driver made 10% stronger, with the same lengths and
* header ratio. Its header is held on, so that only EN parks the replica gate, through
* the chain.
Xreplica_header_p replica_supply_p VSS VDD VDD sg13_lv_pmos w=26.4u l=0.13u ng=11 as=5.376p ad=5.376p ps=33.28u pd=33.28u
Xreplica_pp REPLICAP third_p replica_supply_p VDD sg13_lv_pmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u
Xreplica_np REPLICAP third_p VSS VSS sg13_lv_nmos w=2u l=0.155u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Build the N chain, a copy of the P chain
* NAND
Xnand_lo_pn nand_n LON VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
Xnand_enable_pn nand_n EN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
Xnand_enable_nn nand_n EN stack_n VSS sg13_lv_nmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
Xnand_lo_nn stack_n LON VSS VSS sg13_lv_nmos w=9u l=0.13u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
* Second stage
Xsecond_pn second_n nand_n VDD VDD sg13_lv_pmos w=9.88u l=0.13u ng=5 as=2.1736p ad=2.1736p ps=14.056u pd=14.056u
Xsecond_nn second_n nand_n VSS VSS sg13_lv_nmos w=4.55u l=0.13u ng=2 as=1.547p ad=0.8645p ps=10.46u pd=5.31u
* Third stage
Xthird_pn third_n second_n VDD VDD sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
Xthird_nn third_n second_n VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
* Head each group's unit drivers
Xheader_n0 supply_n0 code_b0 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u
Xheader_n1 supply_n1 code_b1 VDD VDD sg13_lv_pmos w=48u l=0.13u ng=20 as=9.84p ad=9.12p ps=61u pd=55.6u
Xheader_n2 supply_n2 code_b2 VDD VDD sg13_lv_pmos w=96u l=0.13u ng=40 as=18.96p ad=18.24p ps=116.6u pd=111.2u
Xheader_n3 supply_n3 code_b3 VDD VDD sg13_lv_pmos w=192u l=0.13u ng=80 as=37.2p ad=36.48p ps=227.8u pd=222.4u
* Drive the unit gates, one driver and one clamp a gate
Xunit_pn0 GATEN0 third_n supply_n0 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn0 GATEN0 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n0 GATEN0 code_b0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn1 GATEN1 third_n supply_n1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn1 GATEN1 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n1 GATEN1 code_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn2 GATEN2 third_n supply_n1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn2 GATEN2 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n2 GATEN2 code_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn3 GATEN3 third_n supply_n2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn3 GATEN3 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n3 GATEN3 code_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn4 GATEN4 third_n supply_n2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn4 GATEN4 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n4 GATEN4 code_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn5 GATEN5 third_n supply_n2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn5 GATEN5 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n5 GATEN5 code_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn6 GATEN6 third_n supply_n2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn6 GATEN6 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n6 GATEN6 code_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn7 GATEN7 third_n supply_n3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn7 GATEN7 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n7 GATEN7 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn8 GATEN8 third_n supply_n3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn8 GATEN8 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n8 GATEN8 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn9 GATEN9 third_n supply_n3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn9 GATEN9 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n9 GATEN9 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn10 GATEN10 third_n supply_n3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn10 GATEN10 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n10 GATEN10 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn11 GATEN11 third_n supply_n3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn11 GATEN11 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n11 GATEN11 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn12 GATEN12 third_n supply_n3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn12 GATEN12 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n12 GATEN12 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn13 GATEN13 third_n supply_n3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn13 GATEN13 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n13 GATEN13 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunit_pn14 GATEN14 third_n supply_n3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xunit_nn14 GATEN14 third_n VSS VSS sg13_lv_nmos w=1.8u l=0.155u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xclamp_n14 GATEN14 code_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Drive the bias replica's LO gate
Xreplica_header_n replica_supply_n VSS VDD VDD sg13_lv_pmos w=26.4u l=0.13u ng=11 as=5.376p ad=5.376p ps=33.28u pd=33.28u
Xreplica_pn REPLICAN third_n replica_supply_n VDD sg13_lv_pmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u
Xreplica_nn REPLICAN third_n VSS VSS sg13_lv_nmos w=2u l=0.155u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Hold the chains in antiphase with weak cross-coupled inverters
* The NAND pair is about two thirds as strong as the NAND's stack and takes 5 ps of skew
* at the pins down to about 0.65 ps at the gates. The second and third pairs are 0.25 and
* 0.12 of their stages. A pair pins opposite edges together but does not restore the duty
* cycle, and a stronger pair slows the edges that it fights. Doubling the third pair raised
* the duty difference under mismatch by 2% and cost 0.2 mW at tt, so the later pairs are weak.
Xcross_nand_pp nand_n nand_p cross_supply VDD sg13_lv_pmos w=6.8u l=0.13u ng=4 as=1.802p ad=1.292p ps=12.32u pd=8.32u
Xcross_nand_np nand_n nand_p cross_ground VSS sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u
Xcross_nand_pn nand_p nand_n cross_supply VDD sg13_lv_pmos w=6.8u l=0.13u ng=4 as=1.802p ad=1.292p ps=12.32u pd=8.32u
Xcross_nand_nn nand_p nand_n cross_ground VSS sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u
Xcross_second_pp second_n second_p cross_supply VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xcross_second_np second_n second_p cross_ground VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xcross_second_pn second_p second_n cross_supply VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xcross_second_nn second_p second_n cross_ground VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xcross_third_pp third_n third_p cross_supply VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xcross_third_np third_n third_p cross_ground VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
Xcross_third_pn third_p third_n cross_supply VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xcross_third_nn third_p third_n cross_ground VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
.ends lo_buffer
