* pirqtank_core, extracted by Magic
.subckt pirqtank_core vdd vss in_p in_n out_p out_n iref d2 d1 d0
X0 gate_p in_n cap_cmim l=21.6u w=21.6u
X1 tail out_n out_p vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.5u pre_layout=0
X4 out_n gate_n in_n vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 in_n gate_n out_n vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X7 in_p vss in_p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X8 gate_p vb vss rsil l=26.15u w=0.5u b=19 ps=0.18u
X10 tail out_p out_n vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.5u pre_layout=0
X12 out_n out_p tail vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.5u pre_layout=0
X13 out_p out_n tail vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.5u pre_layout=0
X14 gate_n out_p cap_cmim l=3.8u w=3.8u
X15 vb gate_n vss rsil l=26.15u w=0.5u b=19 ps=0.18u
X16 in_p gate_n cap_cmim l=21.6u w=21.6u
X17 gate_p out_n cap_cmim l=3.8u w=3.8u
X18 out_p out_n cap_cmim l=15.6u w=15.6u
Cw0 gate_p vss 1.46576e-14
Cw1 gate_n in_p 2.40181e-15
.ends
