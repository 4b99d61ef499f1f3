* Jeweltx cascode bias
.subckt cascode_bias VDD VSS EN VCAS REPLICAP REPLICAN

* Invert EN
Xenable_p enable_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xenable_n enable_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Header, drops under 10 mV at the replica current
Xheader top enable_b VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* Top resistor, about 1.05 kOhm, sets the unit current
* It was 1.1 kOhm before the HD3 trap. The trap's capacitance raised the
* balun's loaded Q and cost the slow corners 0.9 dB, and the fast corners
* lost more, which left room under the on cascode's crest for 3% more current.
Xtop top VCAS VSS rppd w=2u l=7.5u b=0

* Replica unit cells, one switched by each LO phase, same sizes as output_stage
* Their LO gates see the drive that the units get, so the average replica
* current, and with it each unit's, follows the real gate edges at every corner.
* Full-size cells keep VCAS's source resistance low enough to settle within 1 ns.
Xreplica_lo_p replica_p REPLICAP VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xreplica_cascode_p VCAS VCAS replica_p VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u
Xreplica_lo_n replica_n REPLICAN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xreplica_cascode_n VCAS VCAS replica_n VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u

* Pull VCAS to VSS with EN low
Xpull_down VCAS enable_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Decouple VCAS, about 0.3 pF beside 2 pF of cascode gates
Xdecouple_cas VCAS VSS cap_cmim w=14u l=14u
.ends cascode_bias
