v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac: 3-bit binary sink for the qcell tail, 35 uA a step, code 0 off} -60 -600 0 0 0.4 0.4 {}
T {bit 2} 40 -540 0 0 0.3 0.3 {}
T {small pin load} 40 -150 0 0 0.2 0.2 {}
T {twice the NMOS
for a centred
trip point} 40 -455 0 0 0.2 0.2 {}
T {static gate, size
is not critical} 200 -150 0 0 0.2 0.2 {}
T {pulls the switch
gate to vdd} 200 -455 0 0 0.2 0.2 {}
T {4 fingers a unit, so
every group drops
the same 15 mV} 410 -330 0 0 0.2 0.2 {}
T {unit sink, 35 uA
at 0.1 V overdrive,
5 um fingers like
the bias diode} 40 85 0 0 0.2 0.2 {}
T {matched to
MU2A} 170 85 0 0 0.2 0.2 {}
T {matched to
MU2A} 300 85 0 0 0.2 0.2 {}
T {matched to
MU2A} 430 85 0 0 0.2 0.2 {}
T {bit 1} 660 -540 0 0 0.3 0.3 {}
T {as bit 2} 660 -150 0 0 0.2 0.2 {}
T {as bit 2} 660 -455 0 0 0.2 0.2 {}
T {as bit 2} 820 -150 0 0 0.2 0.2 {}
T {as bit 2} 820 -455 0 0 0.2 0.2 {}
T {half of MS2} 1030 -330 0 0 0.2 0.2 {}
T {matched to
MU2A} 660 85 0 0 0.2 0.2 {}
T {matched to
MU2A} 790 85 0 0 0.2 0.2 {}
T {bit 0} 1220 -540 0 0 0.3 0.3 {}
T {as bit 2} 1220 -150 0 0 0.2 0.2 {}
T {as bit 2} 1220 -455 0 0 0.2 0.2 {}
T {as bit 2} 1380 -150 0 0 0.2 0.2 {}
T {as bit 2} 1380 -455 0 0 0.2 0.2 {}
T {quarter of MS2} 1590 -330 0 0 0.2 0.2 {}
T {matched to
MU2A, centre
of the row} 1220 85 0 0 0.2 0.2 {}
N -20 -270 40 -270 {lab=d2}
N 40 -320 40 -270 {lab=d2}
N 40 -270 40 -220 {lab=d2}
N 80 -290 80 -270 {lab=d2_n}
N 80 -270 80 -250 {lab=d2_n}
N 80 -350 80 -380 {lab=vdd}
N 80 -320 100 -320 {lab=vdd}
N 100 -320 100 -380 {lab=vdd}
N 80 -190 80 -160 {lab=vss}
N 80 -220 100 -220 {lab=vss}
N 100 -220 100 -160 {lab=vss}
N 200 -320 200 -270 {lab=d2_n}
N 200 -270 200 -220 {lab=d2_n}
N 240 -290 240 -270 {lab=gate2}
N 240 -270 240 -250 {lab=gate2}
N 240 -350 240 -380 {lab=vdd}
N 240 -320 260 -320 {lab=vdd}
N 260 -320 260 -380 {lab=vdd}
N 240 -190 240 -160 {lab=vss}
N 240 -220 260 -220 {lab=vss}
N 260 -220 260 -160 {lab=vss}
N 80 -270 140 -270 {lab=d2_n}
N 140 -270 200 -270 {lab=d2_n}
N 40 -380 80 -380 {lab=vdd}
N 80 -380 100 -380 {lab=vdd}
N 100 -380 240 -380 {lab=vdd}
N 240 -380 260 -380 {lab=vdd}
N 40 -160 80 -160 {lab=vss}
N 80 -160 100 -160 {lab=vss}
N 100 -160 240 -160 {lab=vss}
N 240 -160 260 -160 {lab=vss}
N 240 -270 300 -270 {lab=gate2}
N 300 -270 320 -270 {lab=gate2}
N 320 -270 320 -200 {lab=gate2}
N 320 -200 360 -200 {lab=gate2}
N 400 -230 400 -480 {lab=tail}
N 400 -200 420 -200 {lab=vss}
N 420 -200 420 -140 {lab=vss}
N 400 -170 400 -100 {lab=drain2}
N 80 -100 120 -100 {lab=drain2}
N 120 -100 210 -100 {lab=drain2}
N 210 -100 340 -100 {lab=drain2}
N 340 -100 400 -100 {lab=drain2}
N 400 -100 470 -100 {lab=drain2}
N 80 -30 80 -100 {lab=drain2}
N 40 0 40 -60 {lab=vbn}
N 80 30 80 70 {lab=vss}
N 80 0 100 0 {lab=vss}
N 100 0 100 70 {lab=vss}
N 210 -30 210 -100 {lab=drain2}
N 170 0 170 -60 {lab=vbn}
N 210 30 210 70 {lab=vss}
N 210 0 230 0 {lab=vss}
N 230 0 230 70 {lab=vss}
N 340 -30 340 -100 {lab=drain2}
N 300 0 300 -60 {lab=vbn}
N 340 30 340 70 {lab=vss}
N 340 0 360 0 {lab=vss}
N 360 0 360 70 {lab=vss}
N 470 -30 470 -100 {lab=drain2}
N 430 0 430 -60 {lab=vbn}
N 470 30 470 70 {lab=vss}
N 470 0 490 0 {lab=vss}
N 490 0 490 70 {lab=vss}
N 600 -270 660 -270 {lab=d1}
N 660 -320 660 -270 {lab=d1}
N 660 -270 660 -220 {lab=d1}
N 700 -290 700 -270 {lab=d1_n}
N 700 -270 700 -250 {lab=d1_n}
N 700 -350 700 -380 {lab=vdd}
N 700 -320 720 -320 {lab=vdd}
N 720 -320 720 -380 {lab=vdd}
N 700 -190 700 -160 {lab=vss}
N 700 -220 720 -220 {lab=vss}
N 720 -220 720 -160 {lab=vss}
N 820 -320 820 -270 {lab=d1_n}
N 820 -270 820 -220 {lab=d1_n}
N 860 -290 860 -270 {lab=gate1}
N 860 -270 860 -250 {lab=gate1}
N 860 -350 860 -380 {lab=vdd}
N 860 -320 880 -320 {lab=vdd}
N 880 -320 880 -380 {lab=vdd}
N 860 -190 860 -160 {lab=vss}
N 860 -220 880 -220 {lab=vss}
N 880 -220 880 -160 {lab=vss}
N 700 -270 760 -270 {lab=d1_n}
N 760 -270 820 -270 {lab=d1_n}
N 660 -380 700 -380 {lab=vdd}
N 700 -380 720 -380 {lab=vdd}
N 720 -380 860 -380 {lab=vdd}
N 860 -380 880 -380 {lab=vdd}
N 660 -160 700 -160 {lab=vss}
N 700 -160 720 -160 {lab=vss}
N 720 -160 860 -160 {lab=vss}
N 860 -160 880 -160 {lab=vss}
N 860 -270 920 -270 {lab=gate1}
N 920 -270 940 -270 {lab=gate1}
N 940 -270 940 -200 {lab=gate1}
N 940 -200 980 -200 {lab=gate1}
N 1020 -230 1020 -480 {lab=tail}
N 1020 -200 1040 -200 {lab=vss}
N 1040 -200 1040 -140 {lab=vss}
N 1020 -170 1020 -100 {lab=drain1}
N 700 -100 740 -100 {lab=drain1}
N 740 -100 830 -100 {lab=drain1}
N 830 -100 1020 -100 {lab=drain1}
N 700 -30 700 -100 {lab=drain1}
N 660 0 660 -60 {lab=vbn}
N 700 30 700 70 {lab=vss}
N 700 0 720 0 {lab=vss}
N 720 0 720 70 {lab=vss}
N 830 -30 830 -100 {lab=drain1}
N 790 0 790 -60 {lab=vbn}
N 830 30 830 70 {lab=vss}
N 830 0 850 0 {lab=vss}
N 850 0 850 70 {lab=vss}
N 1160 -270 1220 -270 {lab=d0}
N 1220 -320 1220 -270 {lab=d0}
N 1220 -270 1220 -220 {lab=d0}
N 1260 -290 1260 -270 {lab=d0_n}
N 1260 -270 1260 -250 {lab=d0_n}
N 1260 -350 1260 -380 {lab=vdd}
N 1260 -320 1280 -320 {lab=vdd}
N 1280 -320 1280 -380 {lab=vdd}
N 1260 -190 1260 -160 {lab=vss}
N 1260 -220 1280 -220 {lab=vss}
N 1280 -220 1280 -160 {lab=vss}
N 1380 -320 1380 -270 {lab=d0_n}
N 1380 -270 1380 -220 {lab=d0_n}
N 1420 -290 1420 -270 {lab=gate0}
N 1420 -270 1420 -250 {lab=gate0}
N 1420 -350 1420 -380 {lab=vdd}
N 1420 -320 1440 -320 {lab=vdd}
N 1440 -320 1440 -380 {lab=vdd}
N 1420 -190 1420 -160 {lab=vss}
N 1420 -220 1440 -220 {lab=vss}
N 1440 -220 1440 -160 {lab=vss}
N 1260 -270 1320 -270 {lab=d0_n}
N 1320 -270 1380 -270 {lab=d0_n}
N 1220 -380 1260 -380 {lab=vdd}
N 1260 -380 1280 -380 {lab=vdd}
N 1280 -380 1420 -380 {lab=vdd}
N 1420 -380 1440 -380 {lab=vdd}
N 1220 -160 1260 -160 {lab=vss}
N 1260 -160 1280 -160 {lab=vss}
N 1280 -160 1420 -160 {lab=vss}
N 1420 -160 1440 -160 {lab=vss}
N 1420 -270 1480 -270 {lab=gate0}
N 1480 -270 1500 -270 {lab=gate0}
N 1500 -270 1500 -200 {lab=gate0}
N 1500 -200 1540 -200 {lab=gate0}
N 1580 -230 1580 -480 {lab=tail}
N 1580 -200 1600 -200 {lab=vss}
N 1600 -200 1600 -140 {lab=vss}
N 1580 -170 1580 -100 {lab=drain0}
N 1260 -100 1300 -100 {lab=drain0}
N 1300 -100 1580 -100 {lab=drain0}
N 1260 -30 1260 -100 {lab=drain0}
N 1220 0 1220 -60 {lab=vbn}
N 1260 30 1260 70 {lab=vss}
N 1260 0 1280 0 {lab=vss}
N 1280 0 1280 70 {lab=vss}
N -60 -480 400 -480 {lab=tail}
N 400 -480 1020 -480 {lab=tail}
N 1020 -480 1580 -480 {lab=tail}
N -60 -60 40 -60 {lab=vbn}
N 40 -60 170 -60 {lab=vbn}
N 170 -60 300 -60 {lab=vbn}
N 300 -60 430 -60 {lab=vbn}
N 430 -60 660 -60 {lab=vbn}
N 660 -60 790 -60 {lab=vbn}
N 790 -60 1220 -60 {lab=vbn}
N -60 70 80 70 {lab=vss}
N 80 70 100 70 {lab=vss}
N 100 70 210 70 {lab=vss}
N 210 70 230 70 {lab=vss}
N 230 70 340 70 {lab=vss}
N 340 70 360 70 {lab=vss}
N 360 70 470 70 {lab=vss}
N 470 70 490 70 {lab=vss}
N 490 70 700 70 {lab=vss}
N 700 70 720 70 {lab=vss}
N 720 70 830 70 {lab=vss}
N 830 70 850 70 {lab=vss}
N 850 70 1260 70 {lab=vss}
N 1260 70 1280 70 {lab=vss}
C {iopin.sym} -60 -480 0 1 {name=p1 lab=tail}
C {ipin.sym} -60 -60 0 0 {name=p2 lab=vbn}
C {ipin.sym} -20 -270 0 0 {name=p3 lab=d2}
C {ipin.sym} 600 -270 0 0 {name=p4 lab=d1}
C {ipin.sym} 1160 -270 0 0 {name=p5 lab=d0}
C {iopin.sym} 40 -380 0 1 {name=p6 lab=vdd}
C {iopin.sym} -60 70 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=MU2A l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 190 0 0 0 {name=MU2B l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MU2C l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MU2D l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MU1A l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 0 0 0 {name=MU1B l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MU0A l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -200 0 0 {name=MS2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MS1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -200 0 0 {name=MS0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -220 0 0 {name=MN2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -320 0 0 {name=MP2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -220 0 0 {name=MN2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -320 0 0 {name=MP2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -220 0 0 {name=MN1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -320 0 0 {name=MP1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -220 0 0 {name=MN1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -320 0 0 {name=MP1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -220 0 0 {name=MN0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -320 0 0 {name=MP0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -220 0 0 {name=MN0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -320 0 0 {name=MP0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 140 -270 0 0 {name=l1 lab=d2_n}
C {lab_wire.sym} 300 -270 0 0 {name=l2 lab=gate2}
C {lab_pin.sym} 40 -160 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 420 -140 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 120 -100 0 0 {name=l5 lab=drain2}
C {lab_wire.sym} 760 -270 0 0 {name=l6 lab=d1_n}
C {lab_wire.sym} 920 -270 0 0 {name=l7 lab=gate1}
C {lab_pin.sym} 660 -380 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 660 -160 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 1040 -140 0 1 {name=l10 lab=vss}
C {lab_wire.sym} 740 -100 0 0 {name=l11 lab=drain1}
C {lab_wire.sym} 1320 -270 0 0 {name=l12 lab=d0_n}
C {lab_wire.sym} 1480 -270 0 0 {name=l13 lab=gate0}
C {lab_pin.sym} 1220 -380 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1220 -160 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1600 -140 0 1 {name=l16 lab=vss}
C {lab_wire.sym} 1300 -100 0 0 {name=l17 lab=drain0}
