pirqtank wake: standby with the reference cut at code 0, then iref steps on
.param code=0
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_core.spice
.include $ROOT/netlist/pirqtank.spice

vdd vdd 0 {vdd}
vport emf 0 dc 0
rport emf port 50

* The fixture's reference, 20 uA with its 1 Mohm, scaled by the enable. Its resistor alone would
* bias the core at a few percent, so it is cut along with the source.
venable enable 0 pwl(0 0 500n 0 501n 1)
bref vdd iref i = v(enable) * (20u + (v(vdd) - v(iref)) / 1meg)

xdut vdd 0 in_p in_n out_p out_n iref d2 d1 d0 t3 t2 t1 t0 pirqtank
xcode d2 d1 d0 0 code_pins level2={vdd*floor(code/4)} level1={vdd*(floor(code/2)-2*floor(code/4))} level0={vdd*(code-2*floor(code/2))}
xtune t3 t2 t1 t0 0 tune_pins code={tune_code}
xbalun port in_p in_n source_balun
vmid mid 0 {vdd/2}
xload out_p out_n mid 0 mixer_load

.options method=gear
.control
set wr_singlescale
set wr_vecnames
save v(enable) i(vdd)
tran 1n 4u 0 2n
let enable = v(enable)
let idd = -i(vdd)
wrdata wake.txt enable idd
.endc
.end
