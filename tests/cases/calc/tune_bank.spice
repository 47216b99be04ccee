* pirqtank_core with the Q-cell degenerated and two bits of a tune bank on the outputs, as Magic extracts it
.subckt pirqtank_core vdd vss in_p in_n out_p out_n iref d2 d1 d0 t1 t0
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
X23 out_p xtune_a0 cap_cmim l=10u w=10u
X24 xtune_a0 xtune_on0 xtune_b0 vss sg13_lv_nmos ad=0.76p pd=8.76u as=0.76p ps=8.76u w=4u l=0.13u pre_layout=0
X25 xtune_b0 out_n cap_cmim l=10u w=10u
X26 xtune_a0 xtune_off0 vss rsil l=20u w=0.5u b=5 ps=0.18u
X27 xtune_off0 xtune_b0 vss rsil l=20u w=0.5u b=5 ps=0.18u
X28 xtune_off0 t0 vdd vdd sg13_lv_pmos ad=0.2p pd=1.88u as=0.2p ps=1.88u w=0.6u l=0.13u pre_layout=0
X29 xtune_off0 t0 vss vss sg13_lv_nmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=0.13u pre_layout=0
X30 xtune_on0 xtune_off0 vdd vdd sg13_lv_pmos ad=0.2p pd=1.88u as=0.2p ps=1.88u w=0.6u l=0.13u pre_layout=0
X31 xtune_on0 xtune_off0 vss vss sg13_lv_nmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=0.13u pre_layout=0
X32 out_p xtune_a1 cap_cmim l=14.2u w=14.2u
X33 xtune_a1 xtune_on1 xtune_b1 vss sg13_lv_nmos ad=0.76p pd=8.76u as=0.76p ps=8.76u w=4u l=0.13u pre_layout=0
X34 xtune_b1 out_n cap_cmim l=14.2u w=14.2u
X35 xtune_a1 xtune_off1 vss rsil l=20u w=0.5u b=5 ps=0.18u
X36 xtune_off1 xtune_b1 vss rsil l=20u w=0.5u b=5 ps=0.18u
X37 xtune_off1 t1 vdd vdd sg13_lv_pmos ad=0.2p pd=1.88u as=0.2p ps=1.88u w=0.6u l=0.13u pre_layout=0
X38 xtune_off1 t1 vss vss sg13_lv_nmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=0.13u pre_layout=0
X39 xtune_on1 xtune_off1 vdd vdd sg13_lv_pmos ad=0.2p pd=1.88u as=0.2p ps=1.88u w=0.6u l=0.13u pre_layout=0
X40 xtune_on1 xtune_off1 vss vss sg13_lv_nmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 gate_p vss 1.46576e-14
Cw1 source_p vss 3.12e-15
Cw2 source_n vss 3.09e-15
Cw3 xtune_a0 vss 2.1e-15
Cw4 xtune_b1 out_n 1.3e-16
.ends
