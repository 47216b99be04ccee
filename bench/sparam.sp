pirqtank sparam: differential two-port S-parameters of the amplifier through ideal baluns
.param code=4
.param mixer=0
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_core.spice
.include $ROOT/netlist/pirqtank.spice

* Broadband balun, 1:2 in impedance like the fixture's, with enough inductance to stay ideal
* from 0.1 to 10 GHz. Each port is 50 ohm, so the pins see 100 ohm differential.
.subckt port_balun port pin_p pin_n
L1 port 0 10u
L2 pin_p pin_n 20u
K1 L1 L2 0.9999999
.ends port_balun

vdd vdd 0 {vdd}
xdut vdd 0 in_p in_n out_p out_n iref d2 d1 d0 t3 t2 t1 t0 pirqtank
xref vdd iref reference
xcode d2 d1 d0 0 code_pins level2={vdd*floor(code/4)} level1={vdd*(floor(code/2)-2*floor(code/4))} level0={vdd*(code-2*floor(code/2))}
xtune t3 t2 t1 t0 0 tune_pins code={tune_code}

* The mixer load hangs off the outputs through 1 Tohm, which leaves the amplifier alone, or
* through 1 mohm with mixer=1.
rmixer_p out_p load_p {mixer ? 1m : 1T}
rmixer_n out_n load_n {mixer ? 1m : 1T}
vmid mid 0 {vdd/2}
xload load_p load_n mid 0 mixer_load

vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
xin port1 in_p in_n port_balun
xout port2 out_p out_n port_balun

.control
set wr_singlescale
set wr_vecnames
op
sp lin 991 0.1e9 10e9
let s11 = s_1_1
let s12 = s_1_2
let s21 = s_2_1
let s22 = s_2_2
wrdata sparam.txt s11 s12 s21 s22

* again with the fixture's mixer load
alterparam mixer=1
reset
sp lin 991 0.1e9 10e9
let s11 = s_1_1
let s12 = s_1_2
let s21 = s_2_1
let s22 = s_2_2
wrdata sparam_loaded.txt s11 s12 s21 s22
.endc
.end
