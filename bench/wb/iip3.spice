* pirqtank_wb two-tone body: tones f1 and f2 of -40 dBm each, then of -45 dBm
.param code=4
.param amplitude=6.3246m
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_wb_core.spice
.include $ROOT/netlist/pirqtank_wb.spice

vdd vdd 0 {vdd}
* -40 dBm available from 50 ohm is 6.3246 mV of EMF for each tone, -45 dBm is 3.5566 mV
vtone1 emf1 0 dc 0 sin(0 {amplitude} {f1})
vtone2 emf emf1 dc 0 sin(0 {amplitude} {f2})
rport emf port 50
xfix vdd port out_p out_n wideband_fixture code={code}

.options method=gear
.tran 5p 110n 0 {maxstep}
.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)
run
linearize
let vout = v(out_p) - v(out_n)
wrdata iip3.txt vout

* the same tones 5 dB lower, for the IM3 slope
alterparam amplitude=3.5566m
reset
* reset drops the save list, and every node would be kept without it
save v(out_p) v(out_n)
run
linearize
let vout = v(out_p) - v(out_n)
wrdata iip3_low.txt vout
.endc
