** the core in leaves, as the schematic netlister writes it
.subckt half in out gate opposite other_out bias vss
XM out gate in vss sg13_lv_nmos w=20u l=0.13u ng=10 m=2
XCC gate opposite cap_cmim w=21.6u l=21.6u m=1
XCN gate other_out cap_cmim w=3.8u l=3.8u m=1
XRB gate bias vss rsil w=0.5u l=27.1u m=1 b=19
XCS in mid cap_cmim w=14.8u l=14.8u m=1
XRS mid vss vss rsil w=0.5u l=2u m=1 b=0
.ends

.subckt qcell out_p out_n tail vss
XMX1 out_p out_n tail vss sg13_lv_nmos w=3u l=0.5u ng=2 m=1
XMX2 out_n out_p tail vss sg13_lv_nmos w=3u l=0.5u ng=2 m=1
.ends

.subckt pirqtank_core vdd vss in_p in_n out_p out_n iref d2 d1 d0
xp in_p out_p gate_p in_n out_n vb vss half
xn in_n out_n gate_n in_p out_p vb vss half
xq out_p out_n tail vss qcell
.ends
