* pirqtank: the core with its load and source coils, which stay off the die
.subckt pirqtank vdd vss in_p in_n out_p out_n iref d2 d1 d0 t3 t2 t1 t0
xcore vdd vss in_p in_n out_p out_n iref d2 d1 d0 t3 t2 t1 t0 pirqtank_core

* load coils, 4 nH so the coil's own loss adds only about 0.4 to the noise factor
xld_p vdd out_p coil l=4n q=10
xld_n vdd out_n coil l=4n q=10

* source coils, 24 nH with the input shunt caps; the larger coil loses less beside the 50 ohm source
xls_p in_p vss coil l=24n q=10
xls_n in_n vss coil l=24n q=10
.ends pirqtank
