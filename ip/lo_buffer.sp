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
Xcross_header cross_supply enable_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xcross_footer cross_ground EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Build the P chain
* NAND with LO on the bottom device, so a parked buffer's LO toggles only the stack node
* The 2u PMOS balance the slower two-high pull-down
Xnand_lo_pp nand_p LOP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnand_enable_pp nand_p EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnand_enable_np nand_p EN stack_p VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xnand_lo_np stack_p LOP VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* Second stage, fan-out of 3 into the third
Xsecond_pp second_p nand_p VDD VDD sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u
Xsecond_np second_p nand_p VSS VSS sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
* Third stage, shared by the 15 unit drivers of the half
* Sized for a fan-out of 2.6 so that the unit drivers see a fast input edge at slow_cold.
* A slow edge here turns the unit drivers' threshold offsets into skew at the gates.
Xthird_pp third_p second_p VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
Xthird_np third_p second_p VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* Unit drivers, one per unit gate so that every gate gets the same edge
* The 1.1u NMOS sets the threshold that puts the residual skew of tt and slow_cold on
* either side of zero. Keep the PMOS at 1.5u, because 2u moved the gate duty by 6% at slow_cold.
Xunit_pp0 GATEP0 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np0 GATEP0 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp1 GATEP1 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np1 GATEP1 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp2 GATEP2 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np2 GATEP2 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp3 GATEP3 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np3 GATEP3 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp4 GATEP4 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np4 GATEP4 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp5 GATEP5 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np5 GATEP5 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp6 GATEP6 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np6 GATEP6 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp7 GATEP7 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np7 GATEP7 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp8 GATEP8 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np8 GATEP8 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp9 GATEP9 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np9 GATEP9 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp10 GATEP10 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np10 GATEP10 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp11 GATEP11 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np11 GATEP11 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp12 GATEP12 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np12 GATEP12 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp13 GATEP13 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np13 GATEP13 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pp14 GATEP14 third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_np14 GATEP14 third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* Build the N chain
* NAND with LO on the bottom device, so a parked buffer's LO toggles only the stack node
* The 2u PMOS balance the slower two-high pull-down
Xnand_lo_pn nand_n LON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnand_enable_pn nand_n EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnand_enable_nn nand_n EN stack_n VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xnand_lo_nn stack_n LON VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* Second stage, fan-out of 3 into the third
Xsecond_pn second_n nand_n VDD VDD sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u
Xsecond_nn second_n nand_n VSS VSS sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
* Third stage, shared by the 15 unit drivers of the half
* Sized for a fan-out of 2.6 so that the unit drivers see a fast input edge at slow_cold.
* A slow edge here turns the unit drivers' threshold offsets into skew at the gates.
Xthird_pn third_n second_n VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
Xthird_nn third_n second_n VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* Unit drivers, one per unit gate so that every gate gets the same edge
* The 1.1u NMOS sets the threshold that puts the residual skew of tt and slow_cold on
* either side of zero. Keep the PMOS at 1.5u, because 2u moved the gate duty by 6% at slow_cold.
Xunit_pn0 GATEN0 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn0 GATEN0 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn1 GATEN1 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn1 GATEN1 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn2 GATEN2 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn2 GATEN2 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn3 GATEN3 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn3 GATEN3 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn4 GATEN4 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn4 GATEN4 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn5 GATEN5 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn5 GATEN5 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn6 GATEN6 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn6 GATEN6 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn7 GATEN7 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn7 GATEN7 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn8 GATEN8 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn8 GATEN8 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn9 GATEN9 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn9 GATEN9 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn10 GATEN10 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn10 GATEN10 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn11 GATEN11 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn11 GATEN11 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn12 GATEN12 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn12 GATEN12 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn13 GATEN13 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn13 GATEN13 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xunit_pn14 GATEN14 third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xunit_nn14 GATEN14 third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* Drive the replica gates of the bias, each exactly as a unit gate is driven
Xreplica_pp REPLICAP third_p VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xreplica_np REPLICAP third_p VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Xreplica_pn REPLICAN third_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
Xreplica_nn REPLICAN third_n VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* Hold the chains in antiphase with weak cross-coupled inverters
* Each pair is about 0.6, 0.35 and 0.34 of the stage that drives its node. Stronger
* pairs latch against the chain at slow_cold and widen the duty spread under mismatch.
* The unit gates carry no pair, because 0.6u/0.4u pairs there slowed the gates and
* left the mismatch skew at slow_cold as it was.
Xcross_nand_pp nand_n nand_p cross_supply VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xcross_nand_np nand_n nand_p cross_ground VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xcross_nand_pn nand_p nand_n cross_supply VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xcross_nand_nn nand_p nand_n cross_ground VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xcross_second_pp second_n second_p cross_supply VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xcross_second_np second_n second_p cross_ground VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xcross_second_pn second_p second_n cross_supply VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xcross_second_nn second_p second_n cross_ground VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xcross_third_pp third_n third_p cross_supply VDD sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u
Xcross_third_np third_n third_p cross_ground VSS sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
Xcross_third_pn third_p third_n cross_supply VDD sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u
Xcross_third_nn third_p third_n cross_ground VSS sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
.ends lo_buffer
