pirqtank_wb ac: gain, match and coupling gain over 0.5 to 7 GHz, then with 150 fF on each input pin
.param code=4
.param pad=0
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_wb_core.spice
.include $ROOT/netlist/pirqtank_wb.spice

vdd vdd 0 {vdd}
vport emf 0 dc 0 ac 1
rport emf port 50
xfix vdd port out_p out_n wideband_fixture code={code}

* pad and ESD capacitance on each input pin, zero unless the pad sweep sets it
cpad_p xfix.in_p 0 {pad}
cpad_n xfix.in_n 0 {pad}

.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 0.5e9 7e9
let vin = v(xfix.in_p) - v(xfix.in_n)
let vout = v(out_p) - v(out_n)
let zin = v(port) / (-i(vport))
let coupling = v(xfix.xdut.xcore.xpair.gate_p) / v(xfix.in_n)
wrdata wide_ac.txt vin vout zin coupling

* the ends of the code range
foreach end_code 0 7
  alterparam code=$end_code
  reset
  ac dec 40 0.5e9 7e9
  let vin = v(xfix.in_p) - v(xfix.in_n)
  let vout = v(out_p) - v(out_n)
  let zin = v(port) / (-i(vport))
  wrdata ac_code{$end_code}.txt vin vout zin
end

alterparam code=4
alterparam pad=150f
reset
ac dec 40 0.5e9 7e9
let zin = v(port) / (-i(vport))
wrdata ac_pads.txt zin
.endc
.end
