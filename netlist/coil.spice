* coil: lumped inductor with the series loss of a Q of 10 at 1.96 GHz
.subckt coil a b l=4n q=10
L1 a mid {l}
R1 mid b {6.283185307*1.96e9*l/q}
.ends coil
