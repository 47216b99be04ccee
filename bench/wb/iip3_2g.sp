pirqtank_wb iip3_2g: two tones 20 MHz apart around 2 GHz
.param f1=1.99e9
.param f2=2.01e9
.param maxstep=5p
.include $ROOT/bench/wb/iip3.spice
.end
