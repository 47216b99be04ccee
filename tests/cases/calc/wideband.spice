* pirqtank_wb_core, the pair and Q-cell leaves as xschem writes them
.subckt wb_pair in_p in_n out_p out_n tap_p tap_n peak_p peak_n vb vdd vss
XM1 out_p gate_p in_p vss sg13_lv_nmos w=28u l=0.13u ng=8 m=1
XM2 out_n gate_n in_n vss sg13_lv_nmos w=28u l=0.13u ng=8 m=1
XCC1 gate_p in_n cap_cmim w=28.6u l=28.6u m=1
XCC2 gate_n in_p cap_cmim w=28.6u l=28.6u m=1
XMB1 gate_p vss vb vdd sg13_lv_pmos w=0.15u l=5u ng=1 m=1
XMB2 gate_n vss vb vdd sg13_lv_pmos w=0.15u l=5u ng=1 m=1
XRLB1 tap_p out_p vss rsil w=2u l=70u m=1 b=0
XRLB2 tap_n out_n vss rsil w=2u l=70u m=1 b=0
XRLT1 peak_p tap_p vss rsil w=2u l=15u m=1 b=0
XRLT2 peak_n tap_n vss rsil w=2u l=15u m=1 b=0
.ends
.subckt wb_qcell out_p out_n tap_p tap_n tail vdd vss
XMX1 out_p gx_p tail vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMX2 out_n gx_n tail vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XCX1 out_n gx_p cap_cmim w=12u l=12u m=1
XCX2 out_p gx_n cap_cmim w=12u l=12u m=1
XMG1 lev vss gx_p vdd sg13_lv_pmos w=0.15u l=5u ng=1 m=1
XMG2 lev vss gx_n vdd sg13_lv_pmos w=0.15u l=5u ng=1 m=1
XRM1 tap_p lev vss rsil w=0.5u l=20u m=1 b=9
XRM2 tap_n lev vss rsil w=0.5u l=20u m=1 b=9
.ends
.subckt pirqtank_wb_core vdd vss in_p in_n out_p out_n peak_p peak_n iref d2 d1 d0
xpair in_p in_n out_p out_n tap_p tap_n peak_p peak_n vb vdd vss wb_pair
xqcell out_p out_n tap_p tap_n tail vdd vss wb_qcell
XMSINK tail vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
.ends pirqtank_wb_core
