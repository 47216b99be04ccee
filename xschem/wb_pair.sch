v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wb_pair: common-gate pair with capacitive cross-coupling and rsil loads, 1.2 mA a side at typical} -420 -420 0 0 0.4 0.4 {}
T {8 fingers of 3.4 um, short for fT:
the input carries about 4 Cgs, which
sets S11 at 6 GHz with the pads} -420 40 0 1 0.22 0.22 {}
T {as M1} 420 40 0 0 0.22 0.22 {}
T {1.63 pF, A near 0.9 up to
6 GHz, 10 times the gate} -120 170 0 1 0.22 0.22 {}
T {as CC1} 120 170 0 0 0.22 0.22 {}
T {triode PMOS, about 0.15 Mohm
with 1 fF, where 7.5 kohm of
rsil put 25 fF on the gate} -30 -250 0 0 0.22 0.22 {}
T {as MB1} 60 -185 0 0 0.22 0.22 {}
T {285 ohm with RLT1. Gain and the
load's noise term 200 ohm/RL set
it, the drop at ss_hot caps it} -250 -130 0 1 0.22 0.22 {}
T {as RLB1} 250 -130 0 0 0.22 0.22 {}
T {upper 24%, its tap biases
the Q-cell's gates} -250 -235 0 1 0.22 0.22 {}
T {as RLT1} 250 -235 0 0 0.22 0.22 {}
N -220 -30 -220 -100 {lab=out_p}
N -220 -100 -320 -100 {lab=out_p}
N -220 -190 -220 -175 {lab=tap_p}
N -220 -175 -220 -160 {lab=tap_p}
N -220 -175 -320 -175 {lab=tap_p}
N -220 -250 -220 -280 {lab=peak_p}
N -220 -280 -320 -280 {lab=peak_p}
N 220 -30 220 -100 {lab=out_n}
N 220 -100 320 -100 {lab=out_n}
N 220 -190 220 -175 {lab=tap_n}
N 220 -175 220 -160 {lab=tap_n}
N 220 -175 320 -175 {lab=tap_n}
N 220 -250 220 -280 {lab=peak_n}
N 220 -280 320 -280 {lab=peak_n}
N -220 0 -320 0 {lab=vss}
N 220 0 260 0 {lab=vss}
N -180 0 -140 0 {lab=gate_p}
N -140 0 -100 0 {lab=gate_p}
N -100 0 -100 30 {lab=gate_p}
N -100 -30 -100 0 {lab=gate_p}
N 180 0 140 0 {lab=gate_n}
N 140 0 100 0 {lab=gate_n}
N 100 0 100 30 {lab=gate_n}
N 100 -30 100 0 {lab=gate_n}
N -220 30 -220 150 {lab=in_p}
N -220 150 -100 150 {lab=in_p}
N -220 150 -320 150 {lab=in_p}
N 220 30 220 150 {lab=in_n}
N 220 150 100 150 {lab=in_n}
N 220 150 320 150 {lab=in_n}
N -100 90 100 150 {lab=in_n}
N 100 90 -100 150 {lab=in_p}
N -100 -90 -100 -120 {lab=vb}
N -100 -120 0 -120 {lab=vb}
N 0 -120 100 -120 {lab=vb}
N 100 -120 100 -90 {lab=vb}
N 0 -120 0 -160 {lab=vb}
N -100 -60 -50 -60 {lab=vdd}
N 100 -60 50 -60 {lab=vdd}
N -140 -60 -160 -60 {lab=vss}
N 140 -60 160 -60 {lab=vss}
C {iopin.sym} -320 150 0 1 {name=p1 lab=in_p}
C {iopin.sym} 320 150 0 0 {name=p2 lab=in_n}
C {iopin.sym} -320 -100 0 1 {name=p3 lab=out_p}
C {iopin.sym} 320 -100 0 0 {name=p4 lab=out_n}
C {iopin.sym} -320 -175 0 1 {name=p5 lab=tap_p}
C {iopin.sym} 320 -175 0 0 {name=p6 lab=tap_n}
C {iopin.sym} -320 -280 0 1 {name=p7 lab=peak_p}
C {iopin.sym} 320 -280 0 0 {name=p8 lab=peak_n}
C {iopin.sym} 0 -160 3 0 {name=p9 lab=vb}
C {iopin.sym} -50 -60 1 0 {name=p10 lab=vdd}
C {iopin.sym} -320 0 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 50 -60 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} -160 -60 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 160 -60 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -140 0 0 0 {name=l5 lab=gate_p}
C {lab_pin.sym} 140 0 0 1 {name=l6 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 1 {name=M1 l=0.13u w=27u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=27u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 60 0 0 {name=CC1 model=cap_cmim w=33u l=33u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 1 {name=CC2 model=cap_cmim w=33u l=33u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -60 0 0 {name=MB1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 1 {name=MB2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} -220 -130 0 0 {name=RLB1 w=2u l=65u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 220 -130 0 1 {name=RLB2 w=2u l=65u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} -220 -220 0 0 {name=RLT1 w=2u l=20u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 220 -220 0 1 {name=RLT2 w=2u l=20u model=rsil body=vss spiceprefix=X b=0 m=1}
