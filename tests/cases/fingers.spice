* Extracted netlist of two devices in fingers, a dummy and wiring
.subckt pair VDD VSS GATE DRAIN
+ SOURCE
X0 DRAIN GATE SOURCE VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.34p ps=2.34u w=1u l=0.13u pre_layout=0
X1 SOURCE GATE DRAIN VSS sg13_lv_nmos ad=0.34p pd=2.34u as=0.38p ps=2.38u w=1u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=9p ps=90u w=1u l=0.13u pre_layout=0
X3 DRAIN GATE VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 DRAIN GATE SOURCE VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.34p ps=2.34u w=1u l=0.3u pre_layout=0
Cw0 DRAIN VSS 1.5e-15
.ends
