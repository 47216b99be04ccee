* pirqtank_wb tone body: a -40 dBm tone at f0 through the whole circuit, and its supply power
.param code=4
.param amplitude=6.3246m
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_wb_core.spice
.include $ROOT/netlist/pirqtank_wb.spice

vdd vdd 0 {vdd}
* -40 dBm available from 50 ohm is 6.3246 mV of EMF
vport emf 0 dc 0 sin(0 {amplitude} {f0})
rport emf port 50
xfix vdd port out_p out_n wideband_fixture code={code}

.options method=gear
.tran 5p {tstop} 0 {maxstep}
.control
set wr_singlescale
set wr_vecnames
save v(xfix.in_p) v(xfix.in_n) v(out_p) v(out_n) v(vdd) i(vdd)
run
linearize
let vin = v(xfix.in_p) - v(xfix.in_n)
let vout = v(out_p) - v(out_n)
let vdd = v(vdd)
let idd = -i(vdd)
wrdata tran.txt vin vout vdd idd
.endc
