pirqtank_wb dc: operating point at code 7, the Q-cell tail's headroom and the outputs' level
.param code=7
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_wb_core.spice
.include $ROOT/netlist/pirqtank_wb.spice

vdd vdd 0 {vdd}
vport emf 0 dc 0
rport emf port 50
xfix vdd port out_p out_n wideband_fixture code={code}

.control
op

* each unit sink's drain above its saturation voltage
let margin0 = v(xfix.xdut.xcore.xdac.drain0) - @n.xfix.xdut.xcore.xdac.xmu0a.nsg13_lv_nmos[vdss]
let margin1 = v(xfix.xdut.xcore.xdac.drain1) - @n.xfix.xdut.xcore.xdac.xmu1a.nsg13_lv_nmos[vdss]
let margin2 = v(xfix.xdut.xcore.xdac.drain2) - @n.xfix.xdut.xcore.xdac.xmu2a.nsg13_lv_nmos[vdss]
let headroom_mv = 1000 * min(margin0, min(margin1, margin2))
let tail_v = v(xfix.xdut.xcore.tail)
let output_v = (v(out_p) + v(out_n)) / 2
let supply_ma = -1000 * i(vdd)
print headroom_mv tail_v output_v supply_ma
.endc
.end
