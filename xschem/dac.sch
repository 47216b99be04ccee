v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac: 3-bit binary sink for the qcell tail, 35 uA a step, code 0 off} 0 -200 0 0 0.5 0.5 {}
T {Typed out by xschem/draw.py from xschem/source/dac.spice. Edit the source, not this file.} 0 -150 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tail}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vbn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=d2}
C {iopin.sym} -300 120 0 0 {name=p4 lab=d1}
C {iopin.sym} -300 160 0 0 {name=p5 lab=d0}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MU2A l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=drain2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit, 35 uA at 0.1 V overdrive, 5 um fingers as the bias diode} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MU2B l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=drain2}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {unit, matched to MU2A} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MU2C l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=drain2}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {unit, matched to MU2A} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MU2D l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=drain2}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {unit, matched to MU2A} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MU1A l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=drain1}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {unit, matched to MU2A} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MU1B l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l21 lab=drain1}
C {lab_pin.sym} 500 220 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 540 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l24 lab=vss}
T {unit, matched to MU2A} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MU0A l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l25 lab=drain0}
C {lab_pin.sym} 1020 220 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1060 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 220 0 1 {name=l28 lab=vss}
T {unit, matched to MU2A, centre of the row} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=MS2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1540 220 0 0 {name=l30 lab=gate2}
C {lab_pin.sym} 1580 250 0 1 {name=l31 lab=drain2}
C {lab_pin.sym} 1580 220 0 1 {name=l32 lab=vss}
T {4 fingers a unit, so every group drops the same 15 mV} 1620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MS1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=tail}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=gate1}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=drain1}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
T {half of MS2} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MS0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 500 440 0 0 {name=l38 lab=gate0}
C {lab_pin.sym} 540 470 0 1 {name=l39 lab=drain0}
C {lab_pin.sym} 540 440 0 1 {name=l40 lab=vss}
T {quarter of MS2} 580 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MN2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l41 lab=d2_n}
C {lab_pin.sym} 1020 440 0 0 {name=l42 lab=d2}
C {lab_pin.sym} 1060 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 440 0 1 {name=l44 lab=vss}
T {small pin load} 1100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=MP2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 470 0 1 {name=l45 lab=d2_n}
C {lab_pin.sym} 1540 440 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 1580 410 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1580 440 0 1 {name=l48 lab=vdd}
T {twice the NMOS for a centred trip point} 1620 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=gate2}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=d2_n}
C {lab_pin.sym} 20 690 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=vss}
T {static gate, size is not critical} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=MP2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l53 lab=gate2}
C {lab_pin.sym} 500 660 0 0 {name=l54 lab=d2_n}
C {lab_pin.sym} 540 630 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 540 660 0 1 {name=l56 lab=vdd}
T {pulls the switch gate to vdd} 580 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=MN1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l57 lab=d1_n}
C {lab_pin.sym} 1020 660 0 0 {name=l58 lab=d1}
C {lab_pin.sym} 1060 690 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1060 660 0 1 {name=l60 lab=vss}
T {as bit 2} 1100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 660 0 0 {name=MP1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l61 lab=d1_n}
C {lab_pin.sym} 1540 660 0 0 {name=l62 lab=d1}
C {lab_pin.sym} 1580 630 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 660 0 1 {name=l64 lab=vdd}
T {as bit 2} 1620 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MN1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l65 lab=gate1}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=d1_n}
C {lab_pin.sym} 20 910 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l68 lab=vss}
T {as bit 2} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=MP1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 910 0 1 {name=l69 lab=gate1}
C {lab_pin.sym} 500 880 0 0 {name=l70 lab=d1_n}
C {lab_pin.sym} 540 850 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 540 880 0 1 {name=l72 lab=vdd}
T {as bit 2} 580 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=MN0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l73 lab=d0_n}
C {lab_pin.sym} 1020 880 0 0 {name=l74 lab=d0}
C {lab_pin.sym} 1060 910 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1060 880 0 1 {name=l76 lab=vss}
T {as bit 2} 1100 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 880 0 0 {name=MP0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 910 0 1 {name=l77 lab=d0_n}
C {lab_pin.sym} 1540 880 0 0 {name=l78 lab=d0}
C {lab_pin.sym} 1580 850 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 880 0 1 {name=l80 lab=vdd}
T {as bit 2} 1620 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l81 lab=gate0}
C {lab_pin.sym} -20 1100 0 0 {name=l82 lab=d0_n}
C {lab_pin.sym} 20 1130 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l84 lab=vss}
T {as bit 2} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=MP0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 1 {name=l85 lab=gate0}
C {lab_pin.sym} 500 1100 0 0 {name=l86 lab=d0_n}
C {lab_pin.sym} 540 1070 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 540 1100 0 1 {name=l88 lab=vdd}
T {as bit 2} 580 1140 0 0 0.2 0.2 {}
