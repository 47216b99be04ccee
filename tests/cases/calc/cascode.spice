* pirqtank_core with the cascoded pair, extracted by Magic
.subckt pirqtank_core vdd vss in_p in_n out_p out_n iref d2 d1 d0
X0 gate_p in_n cap_cmim l=27u w=27u
X1 drain_p gate_p in_p vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 in_p gate_p drain_p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 drain_p gate_p in_p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 in_n gate_n drain_n vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 drain_n gate_n in_n vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 drain_n gate_n in_n vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X7 in_p vss in_p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X8 out_p vcas drain_p vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X9 drain_p vcas out_p vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X10 out_n vcas drain_n vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X11 out_n vcas drain_n vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=4u l=0.13u pre_layout=0
X12 gate_p vb vss rsil l=26.15u w=0.5u b=19 ps=0.18u
X13 vb gate_n vss rsil l=26.15u w=0.5u b=19 ps=0.18u
X14 in_p gate_n cap_cmim l=27u w=27u
X15 in_p vss cap_cmim l=12u w=12u
X16 vss in_n cap_cmim l=12u w=12u
X17 tail out_n out_p vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.5u pre_layout=0
X18 out_p out_n tail vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.5u pre_layout=0
X19 out_n out_p tail vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.5u pre_layout=0
X20 tail out_p out_n vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.5u pre_layout=0
X21 vdd vcas vss rsil l=14u w=1u b=0 ps=0.18u
X22 vcas vss cap_cmim l=30u w=30u
X23 vcas vss cap_cmim l=30u w=30u
X24 vb vcas xbias_rep_drain vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X25 xbias_rep_drain vb xbias_rep_source vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X26 out_p out_n cap_cmim l=15.6u w=15.6u
Cw0 gate_p vss 1.46576e-14
Cw1 drain_p vss 8.1e-15
Cw2 gate_n in_p 2.40181e-15
.ends
