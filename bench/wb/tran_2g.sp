pirqtank_wb tran_2g: a -40 dBm tone at 2 GHz
.param f0=2e9
.param tstop=20n
.param maxstep=10p
.include $ROOT/bench/wb/tran.spice
.end
