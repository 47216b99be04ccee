two tones of 10 mV at 1.95 and 1.97 GHz through v = 10 x - 40 x^3

vtone1 a 0 sin(0 10m 1.95e9)
vtone2 in a sin(0 10m 1.97e9)

* The cube is written as a product because ngspice evaluates x^3 as |x|^3.
bcubic out 0 v = 10 * v(in) - 40 * v(in) * v(in) * v(in)
rload out 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 5p 120n
let vout = v(out)
wrdata iip3.txt vout
.endc
.end
