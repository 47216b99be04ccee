pirqtank kick: ringing of the tank after a small differential current pulse
.param code=4
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_core.spice
.include $ROOT/netlist/pirqtank.spice

vdd vdd 0 {vdd}
vport emf 0 dc 0
rport emf port 50
xfix vdd port out_p out_n amplifier_fixture code={code}

* 80 uA for 100 ps puts about 10 mV across the tank, small enough to keep the Q-cell linear
ikick out_n out_p dc 0 pulse(0 80u 2n 20p 20p 100p 1)

.options method=gear
.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)
tran 5p 30n 0 10p
linearize
let vout = v(out_p) - v(out_n)
wrdata kick.txt vout
.endc
.end
