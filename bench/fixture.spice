* fixture: source, load, reference and code pins shared by the benches

* default tune code, which centres the extracted tank on 1.96 GHz at tt
.param tune_code=7

* lossless balun, 1:2 in impedance so each input sees 50 ohm from the 50 ohm port
.subckt source_balun port in_p in_n
L1 port 0 100n
L2 in_p in_n 200n
K1 L1 L2 0.99995
.ends source_balun

* gates of the mixer switching quad, two on each output, channels held on at vdd/2
.subckt mixer_load out_p out_n mid vss
XQ1 mid out_p mid vss sg13_lv_nmos w=16u l=0.13u ng=8
XQ2 mid out_p mid vss sg13_lv_nmos w=16u l=0.13u ng=8
XQ3 mid out_n mid vss sg13_lv_nmos w=16u l=0.13u ng=8
XQ4 mid out_n mid vss sg13_lv_nmos w=16u l=0.13u ng=8
.ends mixer_load

* 20 uA reference, flat over temperature, with its output resistance
.subckt reference vdd iref
I1 vdd iref 20u
R1 vdd iref 1meg
.ends reference

* static code pins through 1 kohm
.subckt code_pins d2 d1 d0 vss level2=0 level1=0 level0=0
V2 p2 vss {level2}
V1 p1 vss {level1}
V0 p0 vss {level0}
R2 p2 d2 1k
R1 p1 d1 1k
R0 p0 d0 1k
.ends code_pins

* static tune pins through 1 kohm, set from a code of 0 to 15
.subckt tune_pins t3 t2 t1 t0 vss code=0
V3 p3 vss {vdd*floor(code/8)}
V2 p2 vss {vdd*(floor(code/4)-2*floor(code/8))}
V1 p1 vss {vdd*(floor(code/2)-2*floor(code/4))}
V0 p0 vss {vdd*(code-2*floor(code/2))}
R3 p3 t3 1k
R2 p2 t2 1k
R1 p1 t1 1k
R0 p0 t0 1k
.ends tune_pins

* the amplifier in its bench: reference, code pins, balun from the port, mixer load
.subckt amplifier_fixture vdd port out_p out_n code=4
xdut vdd 0 in_p in_n out_p out_n iref d2 d1 d0 t3 t2 t1 t0 pirqtank
xref vdd iref reference
xcode d2 d1 d0 0 code_pins level2={vdd*floor(code/4)} level1={vdd*(floor(code/2)-2*floor(code/4))} level0={vdd*(code-2*floor(code/2))}
xtune t3 t2 t1 t0 0 tune_pins code={tune_code}
xbalun port in_p in_n source_balun
vmid mid 0 {vdd/2}
xload out_p out_n mid 0 mixer_load
.ends amplifier_fixture

* the wideband amplifier in its bench. Its outputs sit from 0.43 V (ss_hot) to 1.01 V (ff_cold),
* so the mixer quad's channels follow them 0.6 V below and stay on at every corner.
.subckt wideband_fixture vdd port out_p out_n code=4
xdut vdd 0 in_p in_n out_p out_n iref d2 d1 d0 pirqtank_wb
xref vdd iref reference
xcode d2 d1 d0 0 code_pins level2={vdd*floor(code/4)} level1={vdd*(floor(code/2)-2*floor(code/4))} level0={vdd*(code-2*floor(code/2))}
xbalun port in_p in_n source_balun
bmid mid 0 v={(v(out_p)+v(out_n))/2-0.6}
xload out_p out_n mid 0 mixer_load
.ends wideband_fixture
