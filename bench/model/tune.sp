pirqtank model fit: gain at every tune code, Q code 4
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
foreach tune 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam tune_code=$tune
  reset
  ac lin 181 1.6e9 2.5e9
  let vin = v(xfix.in_p) - v(xfix.in_n)
  let vout = v(out_p) - v(out_n)
  wrdata tune{$tune}.txt vin vout
end
.endc
.end
