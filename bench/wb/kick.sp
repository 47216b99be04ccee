pirqtank_wb kick: return of the outputs after a small differential current pulse
.param code=4
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_wb_core.spice
.include $ROOT/netlist/pirqtank_wb.spice

vdd vdd 0 {vdd}
vport emf 0 dc 0
rport emf port 50
xfix vdd port out_p out_n wideband_fixture code={code}

* 20 uA for 50 ps is 1 fC, which puts 10 to 12 mV across the outputs, so the Q-cell stays linear
ikick out_n out_p dc 0 pulse(0 20u 2n 10p 10p 40p 1)

.options method=gear
.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)
tran 1p 12n 0 2p
linearize
let vout = v(out_p) - v(out_n)
wrdata decay.txt vout
.endc
.end
