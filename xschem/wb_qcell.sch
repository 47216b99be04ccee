v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wb_qcell: degenerated cross-coupled NMOS gain trim, gates driven through MIMs and biased from the load taps} -360 -420 0 0 0.4 0.4 {}
T {16 um in 8 fingers on two DACs' tail:
x = gm A RL / N near 0.15 at code 4
and 0.25 at code 7, typical} -180 40 0 1 0.22 0.22 {}
T {as MX1} 180 40 0 0 0.22 0.22 {}
T {0.48 kohm, N near 1.7 at code 4,
so the cell keeps the IIP3 above
-6 dBm. Drops 0.1 V at code 7} -200 190 0 1 0.22 0.22 {}
T {as RS1} 200 190 0 0 0.22 0.22 {}
T {216 fF, about 8 times the gate,
so A_x is near 0.8 at 0.8 GHz} -90 -250 0 1 0.22 0.22 {}
T {as CX1} 90 -250 0 0 0.22 0.22 {}
T {PMOS in triode, some Mohm with
1 fF on the gate, where 10 kohm of
rsil added 30 fF and its noise} -100 140 0 1 0.22 0.22 {}
T {as MG1} 100 130 0 0 0.22 0.22 {}
T {3 kohm, carries no DC. lev is
the taps' mean, so the gates sit
0.25 V above the outputs} -500 -210 0 0 0.22 0.22 {}
T {as RM1} 410 -20 0 0 0.22 0.22 {}
N -160 -30 -160 -150 {lab=out_p}
N -160 -150 -160 -200 {lab=out_p}
N -160 -200 -260 -200 {lab=out_p}
N 160 -30 160 -150 {lab=out_n}
N 160 -150 160 -200 {lab=out_n}
N 160 -200 260 -200 {lab=out_n}
N -120 0 -80 0 {lab=gx_p}
N -80 0 -80 -15 {lab=gx_p}
N -80 -15 -80 -30 {lab=gx_p}
N -80 0 -80 30 {lab=gx_p}
N 120 0 80 0 {lab=gx_n}
N 80 0 80 -15 {lab=gx_n}
N 80 -15 80 -30 {lab=gx_n}
N 80 0 80 30 {lab=gx_n}
N -80 -90 80 -150 {lab=out_n}
N 80 -150 160 -150 {lab=out_n}
N 80 -90 -80 -150 {lab=out_p}
N -80 -150 -160 -150 {lab=out_p}
N -80 90 -80 110 {lab=lev}
N -80 110 0 110 {lab=lev}
N 0 110 80 110 {lab=lev}
N 80 110 80 90 {lab=lev}
N -80 60 -110 60 {lab=vdd}
N 80 60 110 60 {lab=vdd}
N -40 60 0 60 {lab=vss}
N 0 60 40 60 {lab=vss}
N -380 -90 -380 -120 {lab=tap_p}
N -380 -30 -380 0 {lab=lev}
N 380 -90 380 -120 {lab=tap_n}
N 380 -30 380 0 {lab=lev}
N -160 30 -160 120 {lab=source_p}
N -160 120 -160 150 {lab=source_p}
N -160 210 -160 240 {lab=tail}
N -160 240 0 240 {lab=tail}
N 0 240 160 240 {lab=tail}
N 160 30 160 120 {lab=source_n}
N 160 120 160 150 {lab=source_n}
N 160 210 160 240 {lab=tail}
N 0 240 0 300 {lab=tail}
N -160 0 -260 0 {lab=vss}
N 160 0 240 0 {lab=vss}
C {iopin.sym} -260 -200 0 1 {name=p1 lab=out_p}
C {iopin.sym} 260 -200 0 0 {name=p2 lab=out_n}
C {iopin.sym} -380 -120 3 0 {name=p3 lab=tap_p}
C {iopin.sym} 380 -120 3 0 {name=p4 lab=tap_n}
C {iopin.sym} 0 300 1 0 {name=p5 lab=tail}
C {iopin.sym} -110 60 0 1 {name=p6 lab=vdd}
C {iopin.sym} -260 0 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 110 60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 0 60 1 0 {name=l3 lab=vss}
C {lab_pin.sym} -380 0 0 0 {name=l5 lab=lev}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=lev}
C {lab_pin.sym} 0 110 3 0 {name=l7 lab=lev}
C {lab_pin.sym} -80 -15 0 1 {name=l8 lab=gx_p}
C {lab_pin.sym} 80 -15 0 0 {name=l9 lab=gx_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 0 0 1 {name=MX1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 0 {name=MX2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} -160 180 0 0 {name=RS1 w=0.5u l=30u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 160 180 0 1 {name=RS2 w=0.5u l=30u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 120 0 1 {name=l10 lab=source_p}
C {lab_pin.sym} 160 120 0 0 {name=l11 lab=source_n}
C {sg13g2_pr/cap_cmim.sym} -80 -60 0 0 {name=CX1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 -60 0 1 {name=CX2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 60 0 1 {name=MG1 l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 60 0 0 {name=MG2 l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} -380 -60 0 0 {name=RM1 w=0.5u l=20u model=rsil body=vss spiceprefix=X b=9 m=1}
C {sg13g2_pr/rsil.sym} 380 -60 0 1 {name=RM2 w=0.5u l=20u model=rsil body=vss spiceprefix=X b=9 m=1}
