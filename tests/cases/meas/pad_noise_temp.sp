noise figure of a 6 dB pi pad at 105 C, port resistor given temp=16.85

.temp 105

* port at 290 K
vport src 0 dc 0 ac 1
rport src in 50 temp=16.85

* 50 ohm pi pad, 6.02 dB
rshunt1 in 0 150
rseries in out 37.5
rshunt2 out 0 150

* The load is noiseless because its noise is not part of the pad's figure.
rload out 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(out) vport dec 10 1e9 3e9
setplot noise1
let inoise = inoise_spectrum
wrdata noise.txt inoise
.endc
.end
