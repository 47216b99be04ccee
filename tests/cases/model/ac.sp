model alone: differential gain and input-referred noise from an ideal source
.model pirqtank_fit pirqtank gin=20m cin=0.5p lin=13.2n gm=20m vp=0.25 rp=500 cp=1.6p lp=4.12n gx4=0.8m nx=0.5 vx4=0.2 sv=4e-18 si=0
vdd vdd 0 1.2
* tune pins at the default code, 7
rt3 t3 0 1k
vtune t2 0 1.2
rt1 t1 t2 1k
rt0 t0 t2 1k
vcode d2 0 1.2
rd1 d1 0 1k
rd0 d0 0 1k
vinp in_p 0 dc 0 ac 0.5
vinn in_n 0 dc 0 ac -0.5
nmodel in_p in_n out_p out_n d2 d1 d0 t3 t2 t1 t0 vdd 0 pirqtank_fit

.control
set wr_singlescale
set wr_vecnames
ac lin 3 1.95e9 1.97e9
let vout = v(out_p) - v(out_n)
wrdata ac.txt vout
noise v(out_p, out_n) vinp lin 3 1.95e9 1.97e9
setplot noise1
let inoise = inoise_spectrum
wrdata noise.txt inoise
.endc
.end
