v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cg_pair: cascoded common-gate input pair with capacitive cross-coupling, 1.33 mA a side at typical} -520 -480 0 0 0.4 0.4 {}
T {16 fingers of 2.1 um, 10.7 mS
at 1.33 mA, so Gin is 21 mS and
the input is matched at typical} -460 40 0 1 0.22 0.22 {}
T {matched to M1,
interdigitated with it
between dummies} 460 40 0 0 0.22 0.22 {}
T {four times M1: 0.42 V across
the pair at ss_cold, and the
drain node's pole above 12 GHz} -460 -275 0 1 0.22 0.22 {}
T {as MC1} 460 -230 0 0 0.22 0.22 {}
T {1.2 pF, about 20 Cgs,
so A is near 0.88} -300 120 0 1 0.22 0.22 {}
T {as CC1} 300 120 0 0 0.22 0.22 {}
T {7.5 kohm, over 50 times
the gate node reactance} -250 -50 0 0 0.22 0.22 {}
T {as RB1} 110 -50 0 0 0.22 0.22 {}
T {56 fF input shunt, so the
24 nH source coil resonates
the input} -330 345 0 0 0.22 0.22 {}
T {as CS1} 330 345 0 1 0.22 0.22 {}
T {200 ohm, no DC current} 20 -240 0 0 0.22 0.22 {}
T {2.2 pF with CCAS2 keeps the
cascode gates at AC ground
under bond-wire inductance} -330 -245 0 0 0.22 0.22 {}
N -440 -30 -440 -75 {lab=drain_p}
N -440 -75 -440 -120 {lab=drain_p}
N -440 -75 -520 -75 {lab=drain_p}
N 440 -30 440 -75 {lab=drain_n}
N 440 -75 440 -120 {lab=drain_n}
N 440 -75 520 -75 {lab=drain_n}
N -440 -180 -440 -300 {lab=out_p}
N -440 -300 -520 -300 {lab=out_p}
N 440 -180 440 -300 {lab=out_n}
N 440 -300 520 -300 {lab=out_n}
N -440 -150 -500 -150 {lab=vss}
N 440 -150 500 -150 {lab=vss}
N -400 -150 -150 -150 {lab=vcas}
N -150 -150 0 -150 {lab=vcas}
N 0 -150 150 -150 {lab=vcas}
N 150 -150 400 -150 {lab=vcas}
N 0 -170 0 -150 {lab=vcas}
N 0 -150 0 -110 {lab=vcas}
N 0 -230 0 -380 {lab=vdd}
N 0 -380 -520 -380 {lab=vdd}
N -440 30 -440 240 {lab=in_p}
N -440 240 -440 300 {lab=in_p}
N -440 300 -520 300 {lab=in_p}
N 440 30 440 240 {lab=in_n}
N 440 240 440 300 {lab=in_n}
N 440 300 520 300 {lab=in_n}
N -440 300 -440 340 {lab=in_p}
N 440 300 440 340 {lab=in_n}
N -440 400 -440 440 {lab=vss}
N -440 440 -520 440 {lab=vss}
N -440 440 440 440 {lab=vss}
N 440 440 440 400 {lab=vss}
N -440 0 -500 0 {lab=vss}
N 440 0 500 0 {lab=vss}
N -400 0 -350 0 {lab=gate_p}
N -350 0 -280 0 {lab=gate_p}
N -280 0 -210 0 {lab=gate_p}
N -350 0 -350 60 {lab=gate_p}
N -280 0 -280 60 {lab=gate_p}
N 400 0 350 0 {lab=gate_n}
N 350 0 280 0 {lab=gate_n}
N 280 0 210 0 {lab=gate_n}
N 350 0 350 60 {lab=gate_n}
N 280 0 280 60 {lab=gate_n}
N -150 0 0 0 {lab=vb}
N 0 0 150 0 {lab=vb}
N 0 0 0 80 {lab=vb}
N 0 80 -40 80 {lab=vb}
N -280 120 -280 160 {lab=in_n}
N -280 160 280 240 {lab=in_n}
N 280 240 440 240 {lab=in_n}
N 280 120 280 160 {lab=in_p}
N 280 160 -280 240 {lab=in_p}
N -280 240 -440 240 {lab=in_p}
C {ipin.sym} -520 300 0 0 {name=p1 lab=in_p}
C {ipin.sym} 520 300 0 1 {name=p2 lab=in_n}
C {opin.sym} -520 -300 0 1 {name=p3 lab=out_p}
C {opin.sym} 520 -300 0 0 {name=p4 lab=out_n}
C {iopin.sym} -350 60 0 1 {name=p5 lab=gate_p}
C {iopin.sym} 350 60 0 0 {name=p6 lab=gate_n}
C {iopin.sym} -520 -75 0 1 {name=p9 lab=drain_p}
C {iopin.sym} 520 -75 0 0 {name=p10 lab=drain_n}
C {ipin.sym} -40 80 0 0 {name=p7 lab=vb}
C {iopin.sym} 0 -110 1 0 {name=p11 lab=vcas}
C {iopin.sym} -520 -380 0 1 {name=p12 lab=vdd}
C {iopin.sym} -520 440 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 0 0 1 {name=M1 l=0.13u w=33.6u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=33.6u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -150 0 1 {name=MC1 l=0.13u w=134.4u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -150 0 0 {name=MC2 l=0.13u w=134.4u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -280 90 0 0 {name=CC1 model=cap_cmim w=28.6u l=28.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 90 0 1 {name=CC2 model=cap_cmim w=28.6u l=28.6u m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} -180 0 3 1 {name=RB1 w=0.5u l=27.1u model=rsil body=vss spiceprefix=X b=19 m=1}
C {sg13g2_pr/rsil.sym} 180 0 1 0 {name=RB2 w=0.5u l=27.1u model=rsil body=vss spiceprefix=X b=19 m=1}
C {sg13g2_pr/cap_cmim.sym} -440 370 0 0 {name=CS1 model=cap_cmim w=6.1u l=6.1u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 370 0 1 {name=CS2 model=cap_cmim w=6.1u l=6.1u m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 0 -200 0 0 {name=RCAS w=1u l=28u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -150 -120 0 0 {name=CCAS1 model=cap_cmim w=27u l=27u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 150 -120 0 1 {name=CCAS2 model=cap_cmim w=27u l=27u m=1 spiceprefix=X}
C {lab_pin.sym} -500 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -500 -150 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 500 -150 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -150 -90 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 150 -90 0 1 {name=l6 lab=vss}
