* qcell: cross-coupled NMOS that cancels part of the tank loss, 70 uA a side at code 4
.subckt qcell out_p out_n tail vss
XMX1 out_p out_n tail vss sg13_lv_nmos w=3u l=0.5u ng=2 ; 0.47 mS at 70 uA, x near 0.2 at code 4, overdrive near 0.25 V for IIP3
XMX2 out_n out_p tail vss sg13_lv_nmos w=3u l=0.5u ng=2 ; matched to MX1, interleaved ABBA
XCT1 out_p out_n cap_cmim w=15.6u l=15.6u ; 365 fF tank trim, puts the extracted peak at 1.96 GHz, top plate on out_p
XCT2 out_n out_p cap_cmim w=15.6u l=15.6u ; mirror of CT1, so both outputs see the same plate
.ends
