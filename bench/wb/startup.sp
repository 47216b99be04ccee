pirqtank_wb startup: supply ramp from 0 to vdd in 100 ns with no RF
.param code=4
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_wb_core.spice
.include $ROOT/netlist/pirqtank_wb.spice

vdd vdd 0 pwl(0 0 100n {vdd})
vport emf 0 dc 0
rport emf port 50
xfix vdd port out_p out_n wideband_fixture code={code}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd)
tran 1n 20u 0 2n uic
let vdd = v(vdd)
let idd = -i(vdd)
wrdata startup.txt vdd idd
.endc
.end
