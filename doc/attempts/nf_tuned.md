# Noise figure with the tune bank

The noise figure at tt, at the default Q code 4 and the default tune code 7, must be no worse
than the 2.96 dB of the cascoded core before the degenerated Q-cell and the bank (row
`nf_tuned_typ`). The 4 nH load coil stays (Load coil sweep), so its term of about 0.4 in the
noise factor stays too, and the bank and the damping RC each add loss of their own. The figure
was won back with a larger source coil and a little more pair current. The replica mirror MPR
sets the pair's current, so more fingers there raise its gm past the match, which lowers the
pair's part of the noise factor and raises the gain. The pair's noise share over a plain stage
falls as it does, and at ff_cold, where the gm is highest, the locked `noise_share` row and our
`share_simulated` row set how far this can go. The gain at 1.96 GHz at ss_hot
(`band_gain_centre`, 20 dB) sets how little.

Each attempt is a copy of the tree with the change, `make netlists layout`, then `signoff sim
signoff/pirqtank.toml ac noise calc band --corner tt,ss_hot,ff_cold --samples 0` on the extracted
core. NF and gain are at tt, the share (`share_sim`) at ff_cold, the band gain at ss_hot.

| attempt | change | NF (dB) | gain (dB) | share at ff_cold | gain at 1.96 GHz, ss_hot (dB) | note |
|---|---|---|---|---|---|---|
| bank | the bank as built, MPR 31 fingers, source coils 12 nH | 3.045 | 21.80 | | | |
| 1 | source coils 20 nH, input shunt caps 8.6 um | 3.111 | 21.28 | | | RR not matched to the coil |
| 2 | replica's source resistor RR 40 um (33.4 um) | 3.005 | 21.96 | | | |
| 3 | RR 52 um | 2.936 | 22.24 | | | bias_gm_temp 9.0%, was 5.8% |
| 4 | MPR 35 fingers, RR kept | 2.884 | 22.45 | | | bias_gm_temp 6.0% |
| 5 | attempt 4 with the damping RC (64 fF) on the outputs | 2.962 | 21.60 | | | span 2.03 dB |
| 6 | MPR 38 with the RC, MX 8 um and RS 13.6 um | 2.875 | 22.12 | 0.427 | 20.01 | share below 0.45 |
| 7 | attempt 6 with MPR 31 | 3.143 | 21.03 | 0.492 | | |
| 8 | attempt 6 with MPR 35 | 2.978 | 21.68 | 0.459 | | |
| 9 | attempt 8 with source coils 24 nH, shunt caps 6.1 um, RR 66.8 um | 2.896 | 21.66 | 0.472 | 19.78 | |
| 10 | attempt 9 with MPR 37 and the RC at 58 fF | 2.815 | | 0.458 | 20.14 | |
| chosen | attempt 9 with MPR 36 and the RC at 58 fF | 2.849 | | 0.472 | 20.02 | mu 1.0036 at ff_cold |

RR matches the replica's source to the pair's, whose source coil drops 16 times the replica's
current across its series resistance. Lengthening it alone offsets the replica from the pair, and
the offset moves with temperature because the rsil has a temperature coefficient and the coil's
model does not: attempt 3 met the row but took bias_gm_temp to 9.0% of its 10%. Attempt 1 shows
the other side of the same match, since the larger coil's drop left the pair below the replica.
With RR scaled with the coil (attempt 9) the 24 nH coil lowers its own loss beside the 50 ohm
source and the noise figure falls 0.08 dB at the same current. The damping RC's in-band loss grows
as its capacitance squared, so it went down to 58 fF, the least that keeps mu above 1 at ff_cold
and Q code 7 (1.0036 there). The chosen point leaves 0.11 dB on the noise figure, 0.022 on the
share at ff_cold and 0.02 dB on the gain at ss_hot.
