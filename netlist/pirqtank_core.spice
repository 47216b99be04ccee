* pirqtank_core: the five leaves wired, the part that is drawn
.subckt pirqtank_core vdd vss in_p in_n out_p out_n iref d2 d1 d0 t3 t2 t1 t0
xpair in_p in_n out_p out_n gate_p gate_n drain_p drain_n vb vcas vdd vss cg_pair
xqcell out_p out_n tail source_p source_n vss qcell
xdac tail vbn d2 d1 d0 vdd vss dac
xbias vdd vss iref vb vbn vcas bias
xtune out_p out_n t3 t2 t1 t0 vdd vss tune
.ends pirqtank_core
