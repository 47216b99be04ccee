v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference mirror, DAC gate line and gm replica of the input pair} 0 -200 0 0 0.5 0.5 {}
T {Typed out by xschem/draw.py from xschem/source/bias.spice. Edit the source, not this file.} 0 -150 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=iref}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vb}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBN l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {0.1 V overdrive at 20 uA, four fingers of the DAC unit's six} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 0 0 0 {name=RF w=0.5u l=35u model=rsil body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=vbn}
T {about 2 kohm, carries no DC current} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CF model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 1040 30 0 1 {name=l8 lab=vss}
T {about 0.9 pF, with RF keeps DAC tail kickback off the reference diode} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MS l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} 1540 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1580 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l12 lab=vss}
T {copy of MBN, feeds the PMOS mirror} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPD l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=vdd}
T {5 um fingers, 0.18 V saturation voltage leaves headroom at 1.08 V} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MPR l=1u w=65u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l17 lab=vb}
C {lab_pin.sym} 500 220 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 540 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 540 220 0 1 {name=l20 lab=vdd}
T {13 fingers of MPD, about 73 uA, which sets 13.3 mS in the pair} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l21 lab=vb}
C {lab_pin.sym} 1020 220 0 0 {name=l22 lab=vb}
C {lab_pin.sym} 1060 250 0 1 {name=l23 lab=rep_source}
C {lab_pin.sym} 1060 220 0 1 {name=l24 lab=vss}
T {one finger of M1, the pair runs 23x, not 20x, because its drain sits near vdd} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1560 220 0 0 {name=RR w=1u l=41.75u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 190 0 1 {name=l25 lab=rep_source}
C {lab_pin.sym} 1560 250 0 1 {name=l26 lab=vss}
T {296 ohm, 20 x the source coil resistance} 1620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CB model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l27 lab=vb}
C {lab_pin.sym} 0 470 0 1 {name=l28 lab=vss}
T {about 3 pF, AC ground for the pair gates at 1.96 GHz} 60 480 0 0 0.2 0.2 {}
