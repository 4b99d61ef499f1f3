* Jeweltx cascode bias
.subckt cascode_bias VDD VSS EN VCAS VOFF

* Invert EN
Xenable_p enable_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xenable_n enable_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Header, drops under 10 mV at the replica current
Xheader top enable_b VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* Top resistor, about 1 kOhm for 0.55 mA in the replica at typical
Xtop top VCAS VSS rppd w=2u l=7.5u b=0

* Replica unit cell, same sizes as output_stage, LO transistor held on at VDD
Xreplica_lo replica_x VDD VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xreplica_cascode VCAS VCAS replica_x VSS sg13_lv_nmos w=24u l=0.3u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u

* Tap for VOFF, 52 kOhm in all so the string takes about 2% of the replica current
Xoff_upper VCAS VOFF VSS rppd w=1u l=120u b=0
Xoff_lower VOFF VSS VSS rppd w=1u l=80u b=0

* Pull VCAS to VSS with EN low
Xpull_down VCAS enable_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Decouple VCAS and VOFF, about 0.6 pF and 0.3 pF
Xdecouple_cas VCAS VSS cap_cmim w=20u l=20u
Xdecouple_off VOFF VSS cap_cmim w=15u l=15u
.ends cascode_bias
