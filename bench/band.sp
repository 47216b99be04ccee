pirqtank band: gain, match and noise at every tune code, and the Q-cell's cancellation
.param code=4
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_core.spice
.include $ROOT/netlist/pirqtank.spice

vdd vdd 0 {vdd}
vport emf 0 dc 0 ac 1
* the port resistor at 290 K at every corner, as in the noise bench
.model port_resistor r tnom=0
rport emf port port_resistor r=50 temp=16.85
xfix vdd port out_p out_n amplifier_fixture code={code}

.control
set wr_singlescale
set wr_vecnames
foreach tune 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam tune_code=$tune

  * Q code 4: gain, match and noise
  alterparam code=4
  reset
  ac lin 181 1.6e9 2.5e9
  let vin = v(xfix.in_p) - v(xfix.in_n)
  let vout = v(out_p) - v(out_n)
  let zin = v(port) / (-i(vport))
  wrdata band_ac{$tune}.txt vin vout zin
  noise v(out_p, out_n) vport lin 31 1.65e9 2.4e9
  setplot noise1
  let inoise = inoise_spectrum
  wrdata band_noise{$tune}.txt inoise
  destroy all

  * the cell off and at code 7, for its cancellation
  foreach qcode 0 7
    alterparam code=$qcode
    reset
    ac lin 181 1.6e9 2.5e9
    let vin = v(xfix.in_p) - v(xfix.in_n)
    let vout = v(out_p) - v(out_n)
    wrdata band_q{$qcode}_{$tune}.txt vin vout
    destroy all
  end
end
.endc
.end
