pirqtank cascode: pole of the pair's drain node, from the drain swing over the pair's vgs
.param code=4
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_core.spice
.include $ROOT/netlist/pirqtank.spice

vdd vdd 0 {vdd}
vport emf 0 dc 0 ac 1
rport emf port 50
xfix vdd port out_p out_n amplifier_fixture code={code}

.control
op
ac dec 40 1e9 4e10

* v(drain)/vgs is gm over the node's admittance, gm_c + gmb_c + j omega C
let swing = mag(v(xfix.xdut.xcore.drain_p) / (v(xfix.xdut.xcore.gate_p) - v(xfix.in_p)))
let corner_level = swing[0] * 0.7071
meas ac pole when swing=corner_level fall=1
let cascode_pole_ghz = pole / 1e9
print cascode_pole_ghz
.endc
.end
