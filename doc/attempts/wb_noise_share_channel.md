# Wideband pair's noise share, longer channel

A longer channel lowers the pair's gds, which is what takes the plain stage's match (Wideband
pair's noise share). The replica stays at 0.13 um, so at the same gate voltage the longer pair
runs at a lower current density, and the width is raised to bring the match back. Each run is
`signoff sim signoff/pirqtank_wb.toml wide_ac calc --corner tt --samples 0` on a copy of the
first cut with the pair changed in the core's netlist.

| attempt | change | gain, 0.8 to 6 GHz (dB) | S11 with the pads (dB) | share at tt | gds ZL | note |
|---|---|---|---|---|---|---|
| 2a | pair channel 0.16 um, 28 um wide | 14.83 | -10.13 | 0.782 | 0.18 | the replica is at 0.13 um, so the density drops |
| 2b | pair channel 0.18 um, 36 um wide | 15.62 | -8.40 | 0.698 | 0.23 | S11 with the pads missed |
| 2c | pair channel 0.2 um, 44 um wide | 15.59 | -7.03 | 0.666 | 0.28 | S11 missed |

The width that restores the match brings back gds ZL and the input capacitance with it, so the
share falls only to 0.67 while S11 with the pads is lost.
