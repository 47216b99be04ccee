# Wideband pair's noise share, smaller load

A smaller load lowers gds ZL directly (Wideband pair's noise share). Each run is `signoff sim
signoff/pirqtank_wb.toml wide_ac calc --corner tt --samples 0` on a copy of the first cut with
both load resistors shortened in the same ratio, so the tap stays where it was.

| attempt | change | gain, 0.8 to 6 GHz (dB) | S11 with the pads (dB) | share at tt | gds ZL | note |
|---|---|---|---|---|---|---|
| 3a | load 200 ohm (RLT 14 um, RLB 46 um) | 14.13 | -10.29 | 0.685 | 0.13 | gain at its row's edge |
| 3b | load 140 ohm (RLT 10 um, RLB 30 um) | 11.07 | -9.69 | 0.613 | 0.09 | gain and S11 missed |

The share reaches 0.65 near 150 ohm, where the gain is 3 dB below its row and the load's noise
term is 1.3, so no load meets the share, the gain and the noise figure together.
