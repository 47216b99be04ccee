v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cg_pair: common-gate input pair with capacitive cross-coupling, 1.7 mA a side at typical} 0 -200 0 0 0.5 0.5 {}
T {Typed out by xschem/draw.py from xschem/source/cg_pair.spice. Edit the source, not this file.} 0 -150 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=in_p}
C {iopin.sym} -300 40 0 0 {name=p2 lab=in_n}
C {iopin.sym} -300 80 0 0 {name=p3 lab=out_p}
C {iopin.sym} -300 120 0 0 {name=p4 lab=out_n}
C {iopin.sym} -300 160 0 0 {name=p5 lab=gate_p}
C {iopin.sym} -300 200 0 0 {name=p6 lab=gate_n}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vb}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=in_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {13 mS at 1.7 mA, with A near 1 that matches 50 ohm} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=in_n}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {matched to M1, interdigitated with dummies} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CC1 model=cap_cmim w=21.6u l=21.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 lab=gate_p}
C {lab_pin.sym} 1040 30 0 1 {name=l10 lab=in_n}
T {700 fF, about 25 x Cgs so A is close to 1} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CC2 model=cap_cmim w=21.6u l=21.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l11 lab=gate_n}
C {lab_pin.sym} 1560 30 0 1 {name=l12 lab=in_p}
T {mirror of CC1} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CN1 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l13 lab=gate_p}
C {lab_pin.sym} 0 250 0 1 {name=l14 lab=out_n}
T {22 fF equal to Cgd, cancels the Miller term in A} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=CN2 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l15 lab=gate_n}
C {lab_pin.sym} 520 250 0 1 {name=l16 lab=out_p}
T {mirror of CN1} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1040 220 0 0 {name=RB1 w=0.5u l=27.1u model=rsil body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1040 190 0 1 {name=l17 lab=gate_p}
C {lab_pin.sym} 1040 250 0 1 {name=l18 lab=vb}
T {7.5 kohm, over 50 x the gate node reactance} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1560 220 0 0 {name=RB2 w=0.5u l=27.1u model=rsil body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1560 190 0 1 {name=l19 lab=gate_n}
C {lab_pin.sym} 1560 250 0 1 {name=l20 lab=vb}
T {mirror of RB1} 1620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CS1 model=cap_cmim w=14.8u l=14.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l21 lab=in_p}
C {lab_pin.sym} 0 470 0 1 {name=l22 lab=vss}
T {330 fF input shunt, so 12 nH source coils resonate the input} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 440 0 0 {name=CS2 model=cap_cmim w=14.8u l=14.8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 410 0 1 {name=l23 lab=in_n}
C {lab_pin.sym} 520 470 0 1 {name=l24 lab=vss}
T {mirror of CS1} 580 480 0 0 0.2 0.2 {}
