pirqtank_wb tran_5g: a -40 dBm tone at 5 GHz
.param f0=5e9
.param tstop=20n
.param maxstep=5p
.include $ROOT/bench/wb/tran.spice
.end
