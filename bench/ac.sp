pirqtank ac: gain, match and coupling gain from the balun to the mixer load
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
set wr_singlescale
set wr_vecnames
op
ac lin 121 1.5e9 2.4e9
let vin = v(xfix.in_p) - v(xfix.in_n)
let vout = v(out_p) - v(out_n)
let zin = v(port) / (-i(vport))
let coupling = v(xfix.xdut.xcore.gate_p) / v(xfix.in_n)

* Q-cell degeneration N: gate to tail over gate to source, the tail being the signal's ground
let tail = v(xfix.xdut.xcore.tail)
let degeneration_p = (v(out_n) - tail) / (v(out_n) - v(xfix.xdut.xcore.source_p))
let degeneration_n = (v(out_p) - tail) / (v(out_p) - v(xfix.xdut.xcore.source_n))
wrdata ac.txt vin vout zin coupling degeneration_p degeneration_n

* every other code, for the trim curve and the match at the ends
foreach other_code 0 1 2 3 5 6 7
  alterparam code=$other_code
  reset
  ac lin 121 1.5e9 2.4e9
  let vin = v(xfix.in_p) - v(xfix.in_n)
  let vout = v(out_p) - v(out_n)
  let zin = v(port) / (-i(vport))
  wrdata ac_code{$other_code}.txt vin vout zin
end
.endc
.end
