pirqtank model fit: gain, input current and output impedance at codes 0, 4 and 7
.param code=4
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_core.spice
.include $ROOT/netlist/pirqtank.spice

vdd vdd 0 {vdd}
vport emf 0 dc 0 ac 1
rport emf port 50
xfix vdd port out_p out_n amplifier_fixture code={code}
* differential test current into the outputs, off while the gain is taken
iout out_n out_p dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach fit_code 0 4 7
  alterparam code=$fit_code
  reset
  op
  let vout_dc = v(out_p)
  echo "vout_dc_code$fit_code = $&vout_dc"

  * gain and input current from the port
  alter vport ac = 1
  alter iout ac = 0
  ac lin 91 1.5e9 2.4e9
  let vin = v(xfix.in_p) - v(xfix.in_n)
  let vout = v(out_p) - v(out_n)
  let iin = -i(l.xfix.xbalun.l2)
  wrdata gain_code{$fit_code}.txt vin vout iin

  * output impedance with the port at rest
  alter vport ac = 0
  alter iout ac = 1
  ac lin 91 1.5e9 2.4e9
  let vout = v(out_p) - v(out_n)
  wrdata output_code{$fit_code}.txt vout
end
.endc
.end
