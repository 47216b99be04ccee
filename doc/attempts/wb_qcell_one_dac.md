# Wideband Q-cell, one DAC

The degenerated cell on the narrowband's single DAC (Wideband Q-cell gives the runs and the
columns). At 105 uA a side at code 7 the cell cannot hold both the intercept and the trim.

| attempt | MX | RS | RLT | DACs | Lp | IIP3 2 GHz | IIP3 5 GHz | gain (dB) | trim (dB) | headroom at ss_hot (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| 5 | 16 um | 25 um | 30 um | 1 | 6 nH | -6.0 | -3.5 | 14.54 | 1.79 | 26 |
| 6 | 16 um | 30 um | 20 um | 1 | 6 nH | -5.6 | -3.2 | 14.59 | 1.66 | 68 |

Where the IIP3 holds -6 dBm the trim is 1.7 dB at most, short of 2 dB, while the headroom at
ss_hot is met with the tap at 20 um.
