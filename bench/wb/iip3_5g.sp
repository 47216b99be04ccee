pirqtank_wb iip3_5g: two tones 20 MHz apart around 5 GHz
.param f1=4.99e9
.param f2=5.01e9
.param maxstep=4p
.include $ROOT/bench/wb/iip3.spice
.end
