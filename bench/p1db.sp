pirqtank p1db: one 1.96 GHz tone stepped from -40 dBm to 0 dBm, for the input 1 dB compression point
.param code=4
.param pin_dbm=-40
* peak EMF of the tone's available power from 50 ohm
.param amplitude={sqrt(0.4*pow(10, pin_dbm/10))}
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_core.spice
.include $ROOT/netlist/pirqtank.spice

vdd vdd 0 {vdd}
vport emf 0 dc 0 sin(0 {amplitude} 1.96e9)
rport emf port 50
xfix vdd port out_p out_n amplifier_fixture code={code}

.options method=gear
.tran 5p 45n 0 10p
.control
set wr_singlescale
set wr_vecnames

* -40 dBm is the small-signal level; the rest run in 1 dB steps
foreach level -40 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0
  alterparam pin_dbm=$level
  reset
  save v(xfix.in_p) v(xfix.in_n) v(out_p) v(out_n)
  run
  linearize
  let vin = v(xfix.in_p) - v(xfix.in_n)
  let vout = v(out_p) - v(out_n)
  wrdata p1db_{$level}.txt vin vout
end
.endc
.end
