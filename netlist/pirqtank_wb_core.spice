* pirqtank_wb_core: the wideband leaves wired, with the narrowband's DAC and bias
.subckt pirqtank_wb_core vdd vss in_p in_n out_p out_n peak_p peak_n iref d2 d1 d0
xpair in_p in_n out_p out_n tap_p tap_n peak_p peak_n vb vdd vss wb_pair
xqcell out_p out_n tap_p tap_n tail vdd vss wb_qcell
* two DACs in parallel on the tail, so the degenerated cell still trims 2 dB
xdac tail vbn d2 d1 d0 vdd vss dac
xdac_twin tail vbn d2 d1 d0 vdd vss dac
* no cascode here, so the replica's cascode gate goes to vdd, where the narrowband's RCAS holds it
xbias vdd vss iref vb vbn vdd bias
.ends pirqtank_wb_core
