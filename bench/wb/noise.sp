pirqtank_wb noise: noise figure from 0.8 to 6 GHz, source resistor at 290 K
.param code=4
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_wb_core.spice
.include $ROOT/netlist/pirqtank_wb.spice

vdd vdd 0 {vdd}
vport emf 0 dc 0 ac 1
* the same 290 K port resistor as the narrowband noise bench
.model port_resistor r tnom=0
rport emf port port_resistor r=50 temp=16.85
xfix vdd port out_p out_n wideband_fixture code={code}

.control
set wr_singlescale
set wr_vecnames
op
noise v(out_p, out_n) vport dec 40 0.7e9 6.5e9
setplot noise1
let inoise = inoise_spectrum
wrdata wide_noise.txt inoise
.endc
.end
