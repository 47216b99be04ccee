parallel RLC tank kicked by a current pulse, envelope halving 2 R C ln 2 = 5.545 ns

ikick 0 tank pulse(0 1m 0.1n 20p 20p 60p 1)

* tank at 1.959 GHz
rtank tank 0 2k
ltank tank 0 3.3n
ctank tank 0 2p

.control
set wr_singlescale
set wr_vecnames
tran 5p 60n
let vout = v(tank)
wrdata kick.txt vout
.endc
.end
