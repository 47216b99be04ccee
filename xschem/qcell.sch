v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qcell: cross-coupled NMOS that cancels part of the tank loss, 70 uA a side at code 4} 0 -200 0 0 0.5 0.5 {}
T {Typed out by xschem/draw.py from xschem/source/qcell.spice. Edit the source, not this file.} 0 -150 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=out_p}
C {iopin.sym} -300 40 0 0 {name=p2 lab=out_n}
C {iopin.sym} -300 80 0 0 {name=p3 lab=tail}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MX1 l=0.5u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=out_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {0.47 mS at 70 uA, x near 0.2 at code 4, overdrive near 0.25 V for IIP3} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MX2 l=0.5u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=out_p}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {matched to MX1, interleaved ABBA} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CT1 model=cap_cmim w=15.6u l=15.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 1040 30 0 1 {name=l10 lab=out_n}
T {365 fF tank trim, puts the extracted peak at 1.96 GHz, top plate on out_p} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CT2 model=cap_cmim w=15.6u l=15.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l11 lab=out_n}
C {lab_pin.sym} 1560 30 0 1 {name=l12 lab=out_p}
T {mirror of CT1, so both outputs see the same plate} 1620 40 0 0 0.2 0.2 {}
