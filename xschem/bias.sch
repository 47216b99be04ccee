v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference mirror, DAC gate line and gm replica of the input pair} -140 -420 0 0 0.4 0.4 {}
T {0.1 V overdrive at 20 uA,
four of the six fingers
of a DAC unit} -110 -140 0 0 0.2 0.2 {}
T {about 2 kohm, carries
no DC current} 60 -160 0 0 0.2 0.2 {}
T {about 0.9 pF. With RF it keeps
the DAC tail kickback off
the reference diode} 210 100 0 0 0.2 0.2 {}
T {MSC cascodes MS, gate on vb.
MS drain stays near 0.25 V, so
the replica current moves 3%
from 1.08 to 1.32 V, not 10%.
MSU starts the loop while vb is
low, and is nearly off once it runs} -120 -290 0 0 0.2 0.2 {}
T {copy of MBN, feeds
the PMOS mirror} 410 40 0 0 0.2 0.2 {}
T {L of 2 um holds the ratio against vdd,
0.2 V saturation voltage at 1.08 V} 340 -270 0 1 0.2 0.2 {}
T {36 fingers, 4.5 times MPD, about 97 uA,
which sets 11.8 mS in the pair, past
the match for a lower noise figure} 690 -250 0 0 0.2 0.2 {}
T {one finger of M1, so the pair
carries 16 times its current} 690 40 0 0 0.2 0.2 {}
T {472 ohm, 16 times the
source coil resistance} 585 115 0 1 0.2 0.2 {}
T {two fingers of MC1, so the replica's drain follows the
pair's. Only 0.12 V across it, still within 2% in current} 700 -195 0 0 0.2 0.2 {}
T {about 3 pF, AC ground for
the pair gates at 1.96 GHz} 895 0 0 0 0.2 0.2 {}
N -140 -80 -20 -80 {lab=iref}
N -20 -80 40 -80 {lab=iref}
N 40 -80 90 -80 {lab=iref}
N -20 -30 -20 -80 {lab=iref}
N 20 0 40 0 {lab=iref}
N 40 0 40 -80 {lab=iref}
N -20 30 -20 200 {lab=vss}
N -20 0 -40 0 {lab=vss}
N -40 0 -40 200 {lab=vss}
N 150 -80 200 -80 {lab=vbn}
N 200 -80 240 -80 {lab=vbn}
N 240 -80 300 -80 {lab=vbn}
N 300 -80 300 0 {lab=vbn}
N 300 0 340 0 {lab=vbn}
N 200 -80 200 30 {lab=vbn}
N 240 -80 240 -140 {lab=vbn}
N 200 90 200 200 {lab=vss}
N 380 -50 380 -40 {lab=mirror_drain}
N 380 -40 380 -30 {lab=mirror_drain}
N 480 -50 480 -40 {lab=mirror_drain}
N 480 -40 380 -40 {lab=mirror_drain}
N 480 -110 480 -120 {lab=pgate}
N 480 -120 440 -120 {lab=pgate}
N 440 -80 440 -120 {lab=pgate}
N 480 -80 500 -80 {lab=vss}
N 380 -110 380 -120 {lab=pgate}
N 380 -80 400 -80 {lab=vss}
N 400 -80 400 0 {lab=vss}
N 340 -80 320 -80 {lab=vb}
N 380 -120 380 -170 {lab=pgate}
N 420 -200 440 -200 {lab=pgate}
N 440 -200 440 -120 {lab=pgate}
N 440 -120 432 -120 {lab=pgate}
N 432 -120 380 -120 {lab=pgate}
N 440 -200 560 -200 {lab=pgate}
N 380 30 380 200 {lab=vss}
N 380 0 400 0 {lab=vss}
N 400 0 400 200 {lab=vss}
N 380 -230 380 -300 {lab=vdd}
N 380 -200 360 -200 {lab=vdd}
N 360 -200 360 -300 {lab=vdd}
N 600 -230 600 -300 {lab=vdd}
N 600 -200 620 -200 {lab=vdd}
N 620 -200 620 -300 {lab=vdd}
N 600 -170 600 -150 {lab=vb}
N 600 -150 600 -130 {lab=vb}
N 600 -70 600 -30 {lab=rep_drain}
N 600 -100 560 -100 {lab=vss}
N 640 -100 700 -100 {lab=vcas}
N 560 0 520 0 {lab=vb}
N 520 0 520 -150 {lab=vb}
N 520 -150 600 -150 {lab=vb}
N 600 -150 880 -150 {lab=vb}
N 880 -150 960 -150 {lab=vb}
N 880 -150 880 -90 {lab=vb}
N 880 -30 880 200 {lab=vss}
N 600 30 600 50 {lab=rep_source}
N 600 50 600 70 {lab=rep_source}
N 600 130 600 200 {lab=vss}
N 600 0 660 0 {lab=vss}
N -140 -300 360 -300 {lab=vdd}
N 360 -300 380 -300 {lab=vdd}
N 380 -300 600 -300 {lab=vdd}
N 600 -300 620 -300 {lab=vdd}
N -140 200 -40 200 {lab=vss}
N -40 200 -20 200 {lab=vss}
N -20 200 200 200 {lab=vss}
N 200 200 380 200 {lab=vss}
N 380 200 400 200 {lab=vss}
N 400 200 600 200 {lab=vss}
N 600 200 880 200 {lab=vss}
C {iopin.sym} -140 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -140 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -140 -80 0 0 {name=p3 lab=iref}
C {opin.sym} 960 -150 0 0 {name=p4 lab=vb}
C {opin.sym} 240 -140 0 0 {name=p5 lab=vbn}
C {ipin.sym} 700 -100 0 1 {name=p6 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 1 {name=MBN l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 120 -80 3 1 {name=RF w=0.5u l=35u model=rsil body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 60 0 0 {name=CF model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MS l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -80 0 0 {name=MSC l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=l6 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -80 0 0 {name=MSU l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -80 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 380 -40 0 0 {name=l7 lab=mirror_drain}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 1 {name=MPD l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 0 {name=MPR l=2u w=180u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 1 {name=MCR l=0.13u w=8.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -100 0 0 {name=l4 lab=vss}
C {lab_wire.sym} 600 -50 0 0 {name=l5 lab=rep_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=MR l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 600 100 0 0 {name=RR w=1u l=66.8u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 880 -60 0 0 {name=CB model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_wire.sym} 600 50 0 0 {name=l1 lab=rep_source}
C {lab_pin.sym} 660 0 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 432 -120 0 0 {name=l3 lab=pgate}
