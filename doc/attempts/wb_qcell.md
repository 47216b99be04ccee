# Wideband Q-cell: intercept, trim and tail headroom

Three rows of the wideband variant pull the Q-cell apart: the IIP3 at 2 GHz and at 5 GHz
(at least -6 dBm at tt), the trim from code 0 to code 7 (at least 2 dB at tt), and the DAC's
headroom at code 7 (at least 50 mV above its saturation voltage at every corner). The first cut,
an undegenerated 16 um cell on one DAC, read -13.3 dBm at 2 GHz and -10.2 dBm at 5 GHz with a
3.3 dB trim. With the pair alone (code 0) the two-tone products sit near the simulator's floor,
so the cell makes the IM3.

The tail sits at vdd - k I RL - Vgs - I_x RS, where k is the tap's share of the load, and MX's
drain-source voltage is Vgs + I_x RS - (1 - k) I RL. Degeneration raises the intercept but drops
I_x RS off the tail, a lower tap (larger k) gives MX more drain voltage but takes it from the
tail, and a wider MX lowers Vgs but loads the outputs and costs gain at 6 GHz. ss_hot, where
I RL is 0.63 V, sets the headroom, and tt sets the intercept.

Each attempt is a copy of the tree with the change in the wideband core's netlist (MX width,
RS length at 0.5 um, the tap's upper length RLT of 85 um, one or two DACs on the tail, the
peaking coil), then `signoff sim signoff/pirqtank_wb.toml` on `wide_iip3_2g`, `wide_iip3_5g`,
`wide_ac` and `wide_noise` at tt and `wide_dc` at ss_hot. The pair is at 28 um in these runs.

| attempt | MX | RS | RLT | DACs | Lp | IIP3 2 GHz | IIP3 5 GHz | gain (dB) | trim (dB) | headroom at ss_hot (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 16 um | none | 15 um | 1 | 6 nH | -13.3 | -10.2 | 14.90 | 3.33 | 149 |
| 2 | 32 um | 25 um | 15 um | 1 | 6 nH | -6.2 | | 12.46 | 1.63 | |
| 3 | 16 um | 18 um | 15 um | 1 | 6 nH | -8.2 | | 14.68 | 2.05 | |
| 4 | 16 um | 18 um | 30 um | 1 | 6 nH | -7.5 | | 14.58 | | 39 |
| 7 | 16 um | none | 47 um | 1 | 6 nH | -12.1 | | 14.66 | 3.16 | -17 |
| 8 | 32 um | none | 40 um | 1 | 6 nH | -13.0 | | 12.57 | 3.20 | 57 |

Without degeneration a smaller gap between the gates and the drains did not help (attempts 7
and 8), so the IM3 comes from MX's own gm3, not from its drain running into triode. Degeneration
on one DAC is in Wideband Q-cell, one DAC, and on two DACs in Wideband Q-cell, two DACs.
