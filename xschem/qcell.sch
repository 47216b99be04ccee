v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qcell: degenerated cross-coupled NMOS, cancels
part of the tank loss, 70 uA a side at code 4} -260 -540 0 0 0.4 0.4 {}
T {8 um in 2 fingers, gm 0.74 mS and
0.16 V overdrive at 70 uA. gm/N keeps
x near 0.2 at code 4 against the damping
RC's loss, so the trim span holds} -180 -110 0 1 0.22 0.22 {}
T {as MX1, the two
interleaved ABBA} 180 -110 0 0 0.22 0.22 {}
T {0.79 kohm, N = 1.5 at 1.96 GHz
for the cell's IIP3. Drops 55 mV
at code 4, 96 mV at code 7} -200 90 0 1 0.22 0.22 {}
T {as RS1, mirrored} 200 90 0 0 0.22 0.22 {}
T {300 ohm, with CDP a loss that rises as
f^2 up to 8.3 GHz and takes over from the
coil's above the band: 0.15 mS a side at
1.96 GHz, 0.75 mS at 5 GHz. It also damps
the outputs' common mode} -620 -300 0 1 0.22 0.22 {}
T {58 fF, the least that keeps mu above 1
at ff_cold and code 7, since the in-band
loss grows as its square. Bottom plate on
vss. It is the tank's fixed capacitance too} -650 -210 0 1 0.22 0.22 {}
T {as RDP} 660 -300 0 0 0.22 0.22 {}
T {as CDP} 660 -210 0 0 0.22 0.22 {}
N -560 -330 -560 -360 {lab=out_p}
N -560 -270 -560 -255 {lab=damp_p}
N -560 -255 -560 -240 {lab=damp_p}
N -560 -180 -560 -150 {lab=vss}
N 560 -330 560 -360 {lab=out_n}
N 560 -270 560 -255 {lab=damp_n}
N 560 -255 560 -240 {lab=damp_n}
N 560 -180 560 -150 {lab=vss}
N -160 -30 -160 -100 {lab=out_p}
N -160 -100 -160 -320 {lab=out_p}
N -160 -320 -160 -420 {lab=out_p}
N -160 -420 -260 -420 {lab=out_p}
N 160 -30 160 -100 {lab=out_n}
N 160 -100 160 -180 {lab=out_n}
N 160 -180 160 -420 {lab=out_n}
N 160 -420 260 -420 {lab=out_n}
N -120 0 -80 0 {lab=out_n}
N -80 0 80 -100 {lab=out_n}
N 80 -100 160 -100 {lab=out_n}
N 120 0 80 0 {lab=out_p}
N 80 0 -80 -100 {lab=out_p}
N -80 -100 -160 -100 {lab=out_p}
N -160 30 -160 50 {lab=source_p}
N -160 50 -160 70 {lab=source_p}
N -160 50 -260 50 {lab=source_p}
N 160 30 160 50 {lab=source_n}
N 160 50 160 70 {lab=source_n}
N 160 50 260 50 {lab=source_n}
N -160 130 -160 170 {lab=tail}
N -160 170 0 170 {lab=tail}
N 0 170 160 170 {lab=tail}
N 160 170 160 130 {lab=tail}
N 0 170 0 240 {lab=tail}
N -160 0 -260 0 {lab=vss}
N 160 0 240 0 {lab=vss}
C {iopin.sym} -260 -420 0 1 {name=p1 lab=out_p}
C {iopin.sym} 260 -420 0 0 {name=p2 lab=out_n}
C {iopin.sym} 0 240 0 0 {name=p3 lab=tail}
C {iopin.sym} -260 50 0 1 {name=p5 lab=source_p}
C {iopin.sym} 260 50 0 0 {name=p6 lab=source_n}
C {iopin.sym} -260 0 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 0 0 1 {name=MX1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 0 {name=MX2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l1 lab=vss}
C {sg13g2_pr/rsil.sym} -160 100 0 0 {name=RS1 w=0.5u l=13.6u model=rsil body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/rsil.sym} 160 100 0 1 {name=RS2 w=0.5u l=13.6u model=rsil body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/rsil.sym} -560 -300 0 0 {name=RDP w=0.5u l=10.1u model=rsil body=vss spiceprefix=X b=1 m=1}
C {sg13g2_pr/rsil.sym} 560 -300 0 1 {name=RDN w=0.5u l=10.1u model=rsil body=vss spiceprefix=X b=1 m=1}
C {sg13g2_pr/cap_cmim.sym} -560 -210 0 0 {name=CDP model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -210 0 1 {name=CDN model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} -560 -360 0 0 {name=l2 lab=out_p}
C {lab_pin.sym} 560 -360 0 1 {name=l3 lab=out_n}
C {lab_pin.sym} -560 -150 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 560 -150 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -560 -255 0 1 {name=l6 lab=damp_p}
C {lab_pin.sym} 560 -255 0 0 {name=l7 lab=damp_n}
