# Noise figure budget of the cascoded pair

The plan's budget for the cascoded amplifier is a noise figure of 2.5 dB at tt and 3.3 dB at
ss_hot. The locked limit is 5.0 dB at every corner and the stretch row 3.5 dB at tt, and both are
met. The budget came from a trial with 24 pair fingers whose input was over-matched, and at the
match we do not reach it. Each attempt was run with `signoff sim signoff/pirqtank.toml ac`, `noise`
and `calc` at the corners named, on 2026-12-24.

| attempt | change | netlist | NF tt | NF ss_hot | share (calc), worst | other |
|---|---|---|---|---|---|---|
| 1 | 22 fingers of 2 um, Cc 30 um | extracted | 2.48 dB | 3.17 dB | 0.387 (ff_cold) | Gin 27 mS at tt, outside the share window at tt, ff_cold and ss_cold |
| 2 | 16 fingers of 2.1 um, Cc 28.6 um, replica current held against vdd | extracted | 2.96 dB | 3.69 dB | 0.524 (ff_cold), 0.633 (ss_hot) | the design as built |
| 3 | as 2 with 17 fingers of 2 um, Ld 5 nH, Ct 13.7 um | schematic | 2.66 dB | 3.42 dB | | IIP3 -13.8 dBm at tt, below the -12 dBm limit |

At the match the tank's coil sets most of what is left (0.31 of a noise factor of 1.77 at tt,
from the calc bench), and only a larger coil Rp lowers it. Attempt 3 shows that the larger coil
raises the gain, and with it the Q-cell's swing, so the IIP3 falls under its limit. The budget is
therefore missed with a best figure of 2.96 dB at tt and 3.69 dB at ss_hot, and stays open until
the Q-cell is degenerated, which frees the IIP3 for a larger coil.
