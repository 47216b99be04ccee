* pirqtank_wb: the wideband core with its peaking coils and source chokes, which stay off the die
.subckt pirqtank_wb vdd vss in_p in_n out_p out_n iref d2 d1 d0
xcore vdd vss in_p in_n out_p out_n peak_p peak_n iref d2 d1 d0 pirqtank_wb_core

* peaking coils, m near 0.6 on 285 ohm and the outputs' 0.13 pF
xlp_p vdd peak_p coil l=6.5n q=10
xlp_n vdd peak_n coil l=6.5n q=10

* source chokes, 40 nH so that their loss stays small at 0.8 GHz
xls_p in_p vss coil l=40n q=10
xls_n in_n vss coil l=40n q=10

* estimated wiring of the undrawn core on its RF pins
cwire_in_p in_p vss 10f
cwire_in_n in_n vss 10f
cwire_out_p out_p vss 10f
cwire_out_n out_n vss 10f
.ends pirqtank_wb
