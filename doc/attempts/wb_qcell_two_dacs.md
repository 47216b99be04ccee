# Wideband Q-cell, two DACs

Two instances of the DAC in parallel on the tail double the cell's current, so it can be
degenerated further at the same trim (Wideband Q-cell gives the runs and the columns).

| attempt | MX | RS | RLT | DACs | Lp | IIP3 2 GHz | IIP3 5 GHz | gain (dB) | trim (dB) | headroom at ss_hot (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| 9 | 24 um | 40 um | 15 um | 2 | 6 nH | -4.4 | | 13.54 | 1.64 | -23 |
| 10 | 16 um | 30 um | 20 um | 2 | 6 nH | -5.4 | -2.6 | 14.75 | 2.11 | -34 |
| 11 | 16 um | 30 um | 20 um | 2 | 7 nH | -5.8 | -3.1 | 14.96 | 2.19 | -36 |
| 12 | 20 um | 20 um | 15 um | 2 | 7 nH | -8.6 | -4.7 | 14.35 | 2.72 | 31 |
| 13 | 18 um | 25 um | 15 um | 2 | 7 nH | -7.4 | -4.2 | 14.63 | 2.41 | 8 |

With two DACs the trim and the intercept hold at tt (attempt 10), but the cell's larger current
and RS drop put the tail below the DAC's saturation at ss_hot, code 7, and a higher tap or a
wider MX that brings the tail back gives up the intercept (attempts 12 and 13). The design ships
attempt 10 with the pair at 27 um, the coupling caps at 33 um and Lp of 6.5 nH, which meets the
intercept and the trim at tt and misses the headroom at ss_hot by 82 mV (-31.6 mV in the
sign-off run). At ss_hot the top codes then lose current in the DAC's sinks, and the trim there
is 1.1 dB.
