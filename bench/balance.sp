pirqtank balance: common-mode output against differential output at 1.96 GHz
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
ac lin 1 1.96e9 1.96e9
let differential = abs(v(out_p) - v(out_n))
let common = abs(v(out_p) + v(out_n)) / 2
let gate_ratio = abs(v(xfix.xdut.xcore.gate_p) / v(xfix.in_n)) / abs(v(xfix.xdut.xcore.gate_n) / v(xfix.in_p))
let cm_to_dm_db = db(common / differential)
let coupling_imbalance_pct = 100 * abs(gate_ratio - 1)

* a dead amplifier prints no figure
if differential > 1
  print cm_to_dm_db coupling_imbalance_pct
end
.endc
.end
