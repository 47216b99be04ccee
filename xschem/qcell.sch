v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qcell: degenerated cross-coupled NMOS, cancels
part of the tank loss, 70 uA a side at code 4} -260 -540 0 0 0.4 0.4 {}
T {7 um in 2 fingers, gm 0.69 mS and
0.17 V overdrive at 70 uA. gm/N keeps
x near 0.2 at code 4} -180 -110 0 1 0.22 0.22 {}
T {as MX1, the two
interleaved ABBA} 180 -110 0 0 0.22 0.22 {}
T {0.85 kohm, N = 1.5 at 1.96 GHz
for the cell's IIP3. Drops 58 mV
at code 4, 100 mV at code 7} -200 90 0 1 0.22 0.22 {}
T {as RS1, mirrored} 200 90 0 0 0.22 0.22 {}
T {351 fF tank trim, sets the
extracted peak at 1.96 GHz.
Top plate on out_p} -180 -280 0 1 0.22 0.22 {}
T {as CT1 with the plates
swapped, so both outputs
see the same plate} 180 -280 0 0 0.22 0.22 {}
N -160 -30 -160 -100 {lab=out_p}
N -160 -100 -160 -320 {lab=out_p}
N -160 -320 -160 -420 {lab=out_p}
N -160 -420 -260 -420 {lab=out_p}
N 160 -30 160 -100 {lab=out_n}
N 160 -100 160 -180 {lab=out_n}
N 160 -180 160 -420 {lab=out_n}
N 160 -420 260 -420 {lab=out_n}
N -160 -320 -80 -320 {lab=out_p}
N -80 -320 80 -320 {lab=out_p}
N 80 -320 80 -280 {lab=out_p}
N -80 -320 -80 -280 {lab=out_p}
N 160 -180 80 -180 {lab=out_n}
N 80 -180 -80 -180 {lab=out_n}
N -80 -180 -80 -220 {lab=out_n}
N 80 -180 80 -220 {lab=out_n}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -140 0 0 1 {name=MX1 l=0.5u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 0 {name=MX2 l=0.5u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -80 -250 0 1 {name=CT1 model=cap_cmim w=15.25u l=15.25u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 -250 2 1 {name=CT2 model=cap_cmim w=15.25u l=15.25u m=1 spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l1 lab=vss}
C {sg13g2_pr/rsil.sym} -160 100 0 0 {name=RS1 w=0.5u l=14.6u model=rsil body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/rsil.sym} 160 100 0 1 {name=RS2 w=0.5u l=14.6u model=rsil body=vss spiceprefix=X b=3 m=1}
