wrdata sample: RC low-pass written in the bench data format
* It writes wrdata_ac.txt and wrdata_tran.txt beside it, which are committed as ngspice made them.
vs in 0 dc 0 ac 1 sin(0 0.1 1e9)
r1 in out 50
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
ac lin 5 1e9 3e9
let vin = v(in)
let vout = v(out)
let zin = v(in) / (-i(vs))
wrdata wrdata_ac.txt vin vout zin
tran 50p 1n
let vin = v(in)
let vout = v(out)
wrdata wrdata_tran.txt vin vout
.endc
.end
