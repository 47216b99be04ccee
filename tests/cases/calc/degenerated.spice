* pirqtank_core with the Q-cell's sources degenerated, as Magic extracts it
.subckt pirqtank_core vdd vss in_p in_n out_p out_n iref d2 d1 d0
X0 gate_p in_n cap_cmim l=28.6u w=28.6u
X1 drain_p gate_p in_p vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 in_p gate_p drain_p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 drain_n gate_n in_n vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 in_n gate_n drain_n vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 out_p vcas drain_p vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X6 drain_n vcas out_n vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X7 gate_p vb vss rsil l=27.1u w=0.5u b=19 ps=0.18u
X8 vb gate_n vss rsil l=27.1u w=0.5u b=19 ps=0.18u
X9 in_p gate_n cap_cmim l=28.6u w=28.6u
X10 in_p vss cap_cmim l=14.8u w=14.8u
X11 vss in_n cap_cmim l=14.8u w=14.8u
X12 source_p out_n out_p vss sg13_lv_nmos ad=1.19p pd=7.68u as=0.66p ps=3.88u w=3.5u l=0.5u pre_layout=0
X13 out_n out_p source_n vss sg13_lv_nmos ad=0.66p pd=3.88u as=1.19p ps=7.68u w=3.5u l=0.5u pre_layout=0
X14 out_p out_n source_p vss sg13_lv_nmos ad=0.66p pd=3.88u as=1.19p ps=7.68u w=3.5u l=0.5u pre_layout=0
X15 source_n out_p out_n vss sg13_lv_nmos ad=1.19p pd=7.68u as=0.66p ps=3.88u w=3.5u l=0.5u pre_layout=0
X16 source_p tail vss rsil l=14.6u w=0.5u b=3 ps=0.18u
X17 tail source_n vss rsil l=14.6u w=0.5u b=3 ps=0.18u
X18 tail vbn xdac_sink0 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X19 out_p out_n cap_cmim l=15.25u w=15.25u
X20 out_n out_p cap_cmim l=15.25u w=15.25u
X21 vdd vcas vss rsil l=28u w=1u b=0 ps=0.18u
X22 vcas vss cap_cmim l=27u w=27u
Cw0 gate_p vss 1.46576e-14
Cw1 source_p vss 3.12e-15
Cw2 source_n vss 3.09e-15
.ends
