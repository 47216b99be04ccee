* cg_pair: common-gate input pair with capacitive cross-coupling, 1.7 mA a side at typical
.subckt cg_pair in_p in_n out_p out_n gate_p gate_n vb vss
XM1 out_p gate_p in_p vss sg13_lv_nmos w=40u l=0.13u ng=20 ; 13 mS at 1.7 mA, with A near 1 that matches 50 ohm
XM2 out_n gate_n in_n vss sg13_lv_nmos w=40u l=0.13u ng=20 ; matched to M1, interdigitated with dummies
XCC1 gate_p in_n cap_cmim w=21.6u l=21.6u ; 700 fF, about 25 x Cgs so A is close to 1
XCC2 gate_n in_p cap_cmim w=21.6u l=21.6u ; mirror of CC1
XCN1 gate_p out_n cap_cmim w=3.8u l=3.8u ; 22 fF equal to Cgd, cancels the Miller term in A
XCN2 gate_n out_p cap_cmim w=3.8u l=3.8u ; mirror of CN1
XRB1 gate_p vb vss rsil w=0.5u l=27.1u b=19 ; 7.5 kohm, over 50 x the gate node reactance
XRB2 gate_n vb vss rsil w=0.5u l=27.1u b=19 ; mirror of RB1
XCS1 in_p vss cap_cmim w=14.8u l=14.8u ; 330 fF input shunt, so 12 nH source coils resonate the input
XCS2 in_n vss cap_cmim w=14.8u l=14.8u ; mirror of CS1
.ends
