pirqtank dc: supply current and the DC level of every core pin from an operating point
.param code=4
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_core.spice
.include $ROOT/netlist/pirqtank.spice

* The operating point takes the DC value and the transient the ramp.
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vport emf 0 dc 0
rport emf port 50
xfix vdd port out_p out_n amplifier_fixture code={code}

.options method=gear
.control
op
let idd_ma = -i(vdd) * 1e3
let vdd_v = v(vdd)
let in_p_v = v(xfix.in_p)
let in_n_v = v(xfix.in_n)
let out_p_v = v(out_p)
let out_n_v = v(out_n)
let iref_v = v(xfix.iref)
let d2_v = v(xfix.d2)
let d1_v = v(xfix.d1)
let d0_v = v(xfix.d0)
let vb_v = v(xfix.xdut.xcore.vb)
let vcas_v = v(xfix.xdut.xcore.vcas)
let tail_v = v(xfix.xdut.xcore.tail)

* A failed operating point falls back to a transient one and can leave the bias loop dead, so
* the current is taken again at the end of a supply ramp and both are printed.
save i(vdd)
tran 1n 4u 0 2n uic
let last = length(time) - 1
let idd_ramp_ma = -i(vdd)[last] * 1e3
setplot op1
let idd_ramp_ma = tran1.idd_ramp_ma
let idd_agreement_pct = abs(idd_ma / idd_ramp_ma - 1) * 100
print idd_ma idd_ramp_ma idd_agreement_pct
print vdd_v in_p_v in_n_v out_p_v out_n_v iref_v d2_v d1_v d0_v vb_v vcas_v tail_v
.endc
.end
