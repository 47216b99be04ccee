pirqtank model fit: admittance of the mixer load on one output
.param vout=1.19
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vgate out_p 0 dc {vout} ac 1
vother out_n 0 dc {vout}
xload out_p out_n mid 0 mixer_load

.control
set wr_singlescale
set wr_vecnames
ac lin 91 1.5e9 2.4e9
let yload = -i(vgate)
wrdata load.txt yload
.endc
.end
