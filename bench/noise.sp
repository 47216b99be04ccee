pirqtank noise: noise figure at 1.96 GHz, source resistor at 290 K
.param code=4
.param rsource=50
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_core.spice
.include $ROOT/netlist/pirqtank.spice

vdd vdd 0 {vdd}
vport emf 0 dc 0 ac 1
* The port resistor is held at 290 K at every corner, so the figure keeps its standard meaning.
* ngspice 45 adds tnom in Celsius to the noise temperature of a resistor given an instance temp,
* so the resistor takes a model with tnom=0.
.model port_resistor r tnom=0
rport emf port port_resistor r={rsource} temp=16.85
xfix vdd port out_p out_n amplifier_fixture code={code}

.control
set wr_singlescale
set wr_vecnames
op
noise v(out_p, out_n) vport lin 51 1.71e9 2.21e9
setplot noise1
let inoise = inoise_spectrum
wrdata noise.txt inoise
.endc
.end
