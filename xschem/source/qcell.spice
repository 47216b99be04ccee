* qcell: cross-coupled NMOS that cancels part of the tank loss, 30 uA a side at code 4
.subckt qcell out_p out_n tail vss
XMX1 out_p out_n tail vss sg13_lv_nmos w=1u l=0.5u ng=1 ; small and long, so the gate swing stays in its linear range
XMX2 out_n out_p tail vss sg13_lv_nmos w=1u l=0.5u ng=1 ; matched to MX1, common centroid
XCT1 out_p out_n cap_cmim w=15.9u l=15.9u ; tank trim, top plate on out_p
XCT2 out_n out_p cap_cmim w=15.9u l=15.9u ; mirror of CT1, so both outputs see the same plate
.ends
