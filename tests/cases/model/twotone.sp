model alone: two tones of 10 mV each at the differential input, Q-cell off, tank opened to its resistor
.model pirqtank_fit pirqtank gin=20m cin=0.5p lin=13.2n gm=20m vp=0.25 rp=500 cp=1f lp=1 gx4=0.8m nx=0.5 vx4=0.2 sv=0 si=0
vdd vdd 0 1.2
* tune pins at the default code, 7
rt3 t3 0 1k
vtune t2 0 1.2
rt1 t1 t2 1k
rt0 t0 t2 1k
rd2 d2 0 1k
rd1 d1 0 1k
rd0 d0 0 1k
vtone1 mid 0 dc 0 sin(0 10m 1.95e9)
vtone2 in_p mid dc 0 sin(0 10m 1.97e9)
nmodel in_p 0 out_p out_n d2 d1 d0 t3 t2 t1 t0 vdd 0 pirqtank_fit

.options method=gear
.control
set wr_singlescale
set wr_vecnames
* a 2 ps step keeps the integration error well under the 0.1 dB asked of IM3 here
tran 1p 130n 0 2p
linearize
let vout = v(out_p) - v(out_n)
wrdata twotone.txt vout
.endc
.end
