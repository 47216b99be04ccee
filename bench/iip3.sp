pirqtank iip3: two tones of -30 dBm each, 20 MHz apart around 1.96 GHz
.param code=4
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/pirqtank_core.spice
.include $ROOT/netlist/pirqtank.spice

vdd vdd 0 {vdd}
* -30 dBm available from 50 ohm is 20 mV of EMF for each tone
vtone1 emf1 0 dc 0 sin(0 20m 1.95e9)
vtone2 emf emf1 dc 0 sin(0 20m 1.97e9)
rport emf port 50
xfix vdd port out_p out_n amplifier_fixture code={code}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)
tran 5p 130n 0 10p
linearize
let vout = v(out_p) - v(out_n)
wrdata iip3.txt vout
.endc
.end
