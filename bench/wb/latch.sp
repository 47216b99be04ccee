pirqtank_wb latch: the outputs forced 0.3 V apart for 1 ns, then released, at every Q code
.param code=0
.param split=0.3
.param force=0.1
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_wb_core.spice
.include $ROOT/netlist/pirqtank_wb.spice

vdd vdd 0 {vdd}
vport emf 0 dc 0
rport emf port 50
xfix vdd port out_p out_n wideband_fixture code={code}

* The operating point is balanced, since the forcing is off at t = 0. It then pulls the outputs
* 0.3 V apart through 10 ohm, which leaves their common level alone, and lets go at 1.3 ns.
vgate gate 0 pwl(0 0 0.2n 1 1.2n 1 1.3n 0)
bforce out_n out_p i = {force} * ({split} - v(out_p, out_n)) * v(gate)

.options method=gear
.control
set wr_singlescale
set wr_vecnames
foreach latch_code 0 1 2 3 4 5 6 7
  alterparam code=$latch_code
  reset
  save v(out_p) v(out_n)
  tran 2p 20n 0 10p
  let vout = v(out_p) - v(out_n)
  wrdata latch_code{$latch_code}.txt vout
end
.endc
.end
