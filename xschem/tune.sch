v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tune: 4-bit binary MIM bank across the tank, switch at the virtual ground} 180 -560 0 0 0.4 0.4 {}
T {bit 3} 240 -480 0 0 0.3 0.3 {}
T {bit 2} 640 -480 0 0 0.3 0.3 {}
T {bit 1} 1040 -480 0 0 0.3 0.3 {}
T {bit 0} 1440 -480 0 0 0.3 0.3 {}
T {bottom plate on the
output, so its substrate
load stays off the switch} 330 -380 0 0 0.2 0.2 {}
T {Q above 100 at 2.2 GHz
on, 5 um fingers, odd
count for a symmetric a/b} 120 -300 0 1 0.2 0.2 {}
T {20 kohm: an off branch loads
the tank with 27 kohm a side,
longer adds more C than it saves} 470 -110 0 0 0.2 0.2 {}
T {sizes from the extracted ac
run: steps of 62 fF a side,
binary after each branch's
off capacitance} 120 -170 0 1 0.2 0.2 {}
T {as bit 3} 740 -380 0 0 0.2 0.2 {}
T {as bit 3} 1140 -380 0 0 0.2 0.2 {}
T {as bit 3} 1540 -380 0 0 0.2 0.2 {}
T {as bit 3} 740 -120 0 0 0.2 0.2 {}
T {as bit 3} 1140 -120 0 0 0.2 0.2 {}
T {as bit 3} 1540 -120 0 0 0.2 0.2 {}
T {as bit 3} 500 280 0 0 0.2 0.2 {}
T {as bit 3} 500 0 0 0 0.2 0.2 {}
T {as bit 3} 900 0 0 0 0.2 0.2 {}
T {as bit 3} 1300 0 0 0 0.2 0.2 {}
T {as bit 3} 900 280 0 0 0.2 0.2 {}
T {as bit 3} 1300 280 0 0 0.2 0.2 {}
T {twice the NMOS for
a centred trip point} 0 290 0 0 0.2 0.2 {}
T {nodes go to vdd while off,
so the off switch and its
junctions stay reverse biased} 200 290 0 0 0.2 0.2 {}
N 100 -400 1500 -400 {lab=out_p}
N 100 -100 1500 -100 {lab=out_n}
N 300 -400 300 -370 {lab=out_p}
N 300 -310 300 -280 {lab=a3}
N 300 -300 400 -300 {lab=a3}
N 300 -220 300 -190 {lab=b3}
N 300 -200 400 -200 {lab=b3}
N 300 -130 300 -100 {lab=out_n}
N 300 -250 330 -250 {lab=vss}
N 260 -250 220 -250 {lab=gate3}
N 400 -240 400 -230 {lab=t3_n}
N 400 -140 400 -130 {lab=t3_n}
N 700 -400 700 -370 {lab=out_p}
N 700 -310 700 -280 {lab=a2}
N 700 -300 800 -300 {lab=a2}
N 700 -220 700 -190 {lab=b2}
N 700 -200 800 -200 {lab=b2}
N 700 -130 700 -100 {lab=out_n}
N 700 -250 730 -250 {lab=vss}
N 660 -250 620 -250 {lab=gate2}
N 800 -240 800 -230 {lab=t2_n}
N 800 -140 800 -130 {lab=t2_n}
N 1100 -400 1100 -370 {lab=out_p}
N 1100 -310 1100 -280 {lab=a1}
N 1100 -300 1200 -300 {lab=a1}
N 1100 -220 1100 -190 {lab=b1}
N 1100 -200 1200 -200 {lab=b1}
N 1100 -130 1100 -100 {lab=out_n}
N 1100 -250 1130 -250 {lab=vss}
N 1060 -250 1020 -250 {lab=gate1}
N 1200 -240 1200 -230 {lab=t1_n}
N 1200 -140 1200 -130 {lab=t1_n}
N 1500 -400 1500 -370 {lab=out_p}
N 1500 -310 1500 -280 {lab=a0}
N 1500 -300 1600 -300 {lab=a0}
N 1500 -220 1500 -190 {lab=b0}
N 1500 -200 1600 -200 {lab=b0}
N 1500 -130 1500 -100 {lab=out_n}
N 1500 -250 1530 -250 {lab=vss}
N 1460 -250 1420 -250 {lab=gate0}
N 1600 -240 1600 -230 {lab=t0_n}
N 1600 -140 1600 -130 {lab=t0_n}
N -20 150 40 150 {lab=t3}
N 40 100 40 150 {lab=t3}
N 40 150 40 200 {lab=t3}
N 80 130 80 150 {lab=t3_n}
N 80 150 80 170 {lab=t3_n}
N 80 70 80 40 {lab=vdd}
N 80 100 100 100 {lab=vdd}
N 100 100 100 40 {lab=vdd}
N 80 230 80 260 {lab=vss}
N 80 200 100 200 {lab=vss}
N 100 200 100 260 {lab=vss}
N 200 100 200 150 {lab=t3_n}
N 200 150 200 200 {lab=t3_n}
N 240 130 240 150 {lab=gate3}
N 240 150 240 170 {lab=gate3}
N 240 70 240 40 {lab=vdd}
N 240 100 260 100 {lab=vdd}
N 260 100 260 40 {lab=vdd}
N 240 230 240 260 {lab=vss}
N 240 200 260 200 {lab=vss}
N 260 200 260 260 {lab=vss}
N 80 150 140 150 {lab=t3_n}
N 140 150 200 150 {lab=t3_n}
N 40 40 1600 40 {lab=vdd}
N 40 260 1600 260 {lab=vss}
N 240 150 300 150 {lab=gate3}
N 380 150 440 150 {lab=t2}
N 440 100 440 150 {lab=t2}
N 440 150 440 200 {lab=t2}
N 480 130 480 150 {lab=t2_n}
N 480 150 480 170 {lab=t2_n}
N 480 70 480 40 {lab=vdd}
N 480 100 500 100 {lab=vdd}
N 500 100 500 40 {lab=vdd}
N 480 230 480 260 {lab=vss}
N 480 200 500 200 {lab=vss}
N 500 200 500 260 {lab=vss}
N 600 100 600 150 {lab=t2_n}
N 600 150 600 200 {lab=t2_n}
N 640 130 640 150 {lab=gate2}
N 640 150 640 170 {lab=gate2}
N 640 70 640 40 {lab=vdd}
N 640 100 660 100 {lab=vdd}
N 660 100 660 40 {lab=vdd}
N 640 230 640 260 {lab=vss}
N 640 200 660 200 {lab=vss}
N 660 200 660 260 {lab=vss}
N 480 150 540 150 {lab=t2_n}
N 540 150 600 150 {lab=t2_n}
N 640 150 700 150 {lab=gate2}
N 780 150 840 150 {lab=t1}
N 840 100 840 150 {lab=t1}
N 840 150 840 200 {lab=t1}
N 880 130 880 150 {lab=t1_n}
N 880 150 880 170 {lab=t1_n}
N 880 70 880 40 {lab=vdd}
N 880 100 900 100 {lab=vdd}
N 900 100 900 40 {lab=vdd}
N 880 230 880 260 {lab=vss}
N 880 200 900 200 {lab=vss}
N 900 200 900 260 {lab=vss}
N 1000 100 1000 150 {lab=t1_n}
N 1000 150 1000 200 {lab=t1_n}
N 1040 130 1040 150 {lab=gate1}
N 1040 150 1040 170 {lab=gate1}
N 1040 70 1040 40 {lab=vdd}
N 1040 100 1060 100 {lab=vdd}
N 1060 100 1060 40 {lab=vdd}
N 1040 230 1040 260 {lab=vss}
N 1040 200 1060 200 {lab=vss}
N 1060 200 1060 260 {lab=vss}
N 880 150 940 150 {lab=t1_n}
N 940 150 1000 150 {lab=t1_n}
N 1040 150 1100 150 {lab=gate1}
N 1180 150 1240 150 {lab=t0}
N 1240 100 1240 150 {lab=t0}
N 1240 150 1240 200 {lab=t0}
N 1280 130 1280 150 {lab=t0_n}
N 1280 150 1280 170 {lab=t0_n}
N 1280 70 1280 40 {lab=vdd}
N 1280 100 1300 100 {lab=vdd}
N 1300 100 1300 40 {lab=vdd}
N 1280 230 1280 260 {lab=vss}
N 1280 200 1300 200 {lab=vss}
N 1300 200 1300 260 {lab=vss}
N 1400 100 1400 150 {lab=t0_n}
N 1400 150 1400 200 {lab=t0_n}
N 1440 130 1440 150 {lab=gate0}
N 1440 150 1440 170 {lab=gate0}
N 1440 70 1440 40 {lab=vdd}
N 1440 100 1460 100 {lab=vdd}
N 1460 100 1460 40 {lab=vdd}
N 1440 230 1440 260 {lab=vss}
N 1440 200 1460 200 {lab=vss}
N 1460 200 1460 260 {lab=vss}
N 1280 150 1340 150 {lab=t0_n}
N 1340 150 1400 150 {lab=t0_n}
N 1440 150 1500 150 {lab=gate0}
C {iopin.sym} 100 -400 0 1 {name=p1 lab=out_p}
C {iopin.sym} 100 -100 0 1 {name=p2 lab=out_n}
C {ipin.sym} -20 150 0 0 {name=p3 lab=t3}
C {ipin.sym} 380 150 0 0 {name=p4 lab=t2}
C {ipin.sym} 780 150 0 0 {name=p5 lab=t1}
C {ipin.sym} 1180 150 0 0 {name=p6 lab=t0}
C {iopin.sym} 40 40 0 1 {name=p7 lab=vdd}
C {iopin.sym} 40 260 0 1 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -340 2 0 {name=CTA3 model=cap_cmim w=19.83u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -250 0 0 {name=MW3 l=0.13u w=495u ng=99 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 -160 0 0 {name=CTB3 model=cap_cmim w=19.83u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 400 -270 0 0 {name=RTA3 w=0.5u l=60u model=rsil body=vss spiceprefix=X b=23 m=1}
C {sg13g2_pr/rsil.sym} 400 -170 0 0 {name=RTB3 w=0.5u l=60u model=rsil body=vss spiceprefix=X b=23 m=1}
C {lab_pin.sym} 330 -250 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 220 -250 0 0 {name=l2 lab=gate3}
C {lab_pin.sym} 400 -230 0 0 {name=l3 lab=t3_n}
C {lab_pin.sym} 400 -130 0 0 {name=l4 lab=t3_n}
C {sg13g2_pr/cap_cmim.sym} 700 -340 2 0 {name=CTA2 model=cap_cmim w=10.67u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -250 0 0 {name=MW2 l=0.13u w=265u ng=53 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -160 0 0 {name=CTB2 model=cap_cmim w=10.67u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 800 -270 0 0 {name=RTA2 w=0.5u l=60u model=rsil body=vss spiceprefix=X b=23 m=1}
C {sg13g2_pr/rsil.sym} 800 -170 0 0 {name=RTB2 w=0.5u l=60u model=rsil body=vss spiceprefix=X b=23 m=1}
C {lab_pin.sym} 730 -250 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 620 -250 0 0 {name=l6 lab=gate2}
C {lab_pin.sym} 800 -230 0 0 {name=l7 lab=t2_n}
C {lab_pin.sym} 800 -130 0 0 {name=l8 lab=t2_n}
C {sg13g2_pr/cap_cmim.sym} 1100 -340 2 0 {name=CTA1 model=cap_cmim w=5.85u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -250 0 0 {name=MW1 l=0.13u w=145u ng=29 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -160 0 0 {name=CTB1 model=cap_cmim w=5.85u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1200 -270 0 0 {name=RTA1 w=0.5u l=60u model=rsil body=vss spiceprefix=X b=23 m=1}
C {sg13g2_pr/rsil.sym} 1200 -170 0 0 {name=RTB1 w=0.5u l=60u model=rsil body=vss spiceprefix=X b=23 m=1}
C {lab_pin.sym} 1130 -250 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1020 -250 0 0 {name=l10 lab=gate1}
C {lab_pin.sym} 1200 -230 0 0 {name=l11 lab=t1_n}
C {lab_pin.sym} 1200 -130 0 0 {name=l12 lab=t1_n}
C {sg13g2_pr/cap_cmim.sym} 1500 -340 2 0 {name=CTA0 model=cap_cmim w=3.41u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -250 0 0 {name=MW0 l=0.13u w=85u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 -160 0 0 {name=CTB0 model=cap_cmim w=3.41u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1600 -270 0 0 {name=RTA0 w=0.5u l=60u model=rsil body=vss spiceprefix=X b=23 m=1}
C {sg13g2_pr/rsil.sym} 1600 -170 0 0 {name=RTB0 w=0.5u l=60u model=rsil body=vss spiceprefix=X b=23 m=1}
C {lab_pin.sym} 1530 -250 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1420 -250 0 0 {name=l14 lab=gate0}
C {lab_pin.sym} 1600 -230 0 0 {name=l15 lab=t0_n}
C {lab_pin.sym} 1600 -130 0 0 {name=l16 lab=t0_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 200 0 0 {name=MTN3A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 100 0 0 {name=MTP3A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=MTN3B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 100 0 0 {name=MTP3B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 140 150 0 0 {name=l17 lab=t3_n}
C {lab_pin.sym} 300 150 0 1 {name=l18 lab=gate3}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=MTN2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MTP2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=MTN2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MTP2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 540 150 0 0 {name=l19 lab=t2_n}
C {lab_pin.sym} 700 150 0 1 {name=l20 lab=gate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 200 0 0 {name=MTN1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 100 0 0 {name=MTP1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 0 {name=MTN1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 100 0 0 {name=MTP1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 940 150 0 0 {name=l21 lab=t1_n}
C {lab_pin.sym} 1100 150 0 1 {name=l22 lab=gate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MTN0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 100 0 0 {name=MTP0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 200 0 0 {name=MTN0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 100 0 0 {name=MTP0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1340 150 0 0 {name=l23 lab=t0_n}
C {lab_pin.sym} 1500 150 0 1 {name=l24 lab=gate0}
C {lab_wire.sym} 350 -300 0 0 {name=l25 lab=a3}
C {lab_wire.sym} 350 -200 0 0 {name=l26 lab=b3}
C {lab_wire.sym} 750 -300 0 0 {name=l27 lab=a2}
C {lab_wire.sym} 750 -200 0 0 {name=l28 lab=b2}
C {lab_wire.sym} 1150 -300 0 0 {name=l29 lab=a1}
C {lab_wire.sym} 1150 -200 0 0 {name=l30 lab=b1}
C {lab_wire.sym} 1550 -300 0 0 {name=l31 lab=a0}
C {lab_wire.sym} 1550 -200 0 0 {name=l32 lab=b0}
