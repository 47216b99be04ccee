# Wideband pair's noise share

The wideband pair's share of the matched noise factor at 2 GHz, cross-coupled over the plain
common-gate stage re-matched in the same circuit, must lie between 0.45 and 0.65 at every corner
(rows `noise_share`, `share_simulated` and `share_agreement` in `signoff/pirqtank_wb.toml`). On
the shipped core it is 0.795 at tt, 0.649 at ff_cold, 0.732 at ss_cold and 1.52 at ss_hot, and
the calculation agrees with .noise within 1.6% on the whole noise factor.

Without the output's feedback the share would be (1 + gmb/gm)/(1 + A + gmb/gm), 0.56 at tt
(`share_ratio_no_gds`). The pair has no cascode, so its drain works into the whole load, about
350 ohm with the Q-cell, and gds ZL is 0.17 at tt and 0.26 at ss_hot against 0.06 behind the
narrowband's cascode. That feedback divides the input conductance by 1 + gds ZL. The plain stage
has to make up the cross-coupling's factor (1 + A) with width, and its gds grows with the width,
so it needs 2.5 times the pair at tt and 4.3 times at ss_hot, and its own pair noise falls with
it. At ss_hot the wider plain stage also draws so much current through RL that it leaves
saturation, its input resistance stays above 87 ohm at any width, and no simulated share exists.

Each attempt is a copy of the tree with the change in the wideband core's netlist, then
`signoff sim signoff/pirqtank_wb.toml wide_ac calc --corner tt --samples 0`. The design it
starts from is the first cut with the pair at 28 um and the Q-cell undegenerated. The shipped
core (27 um, degenerated Q-cell on two DACs) gives the figures above.

| attempt | change | gain, 0.8 to 6 GHz (dB) | S11 with the pads (dB) | share at tt | gds ZL | note |
|---|---|---|---|---|---|---|
| 1 | as built | 14.90 | -10.61 | 0.786 | 0.17 | share_sim 0.753, agreement 5.8% |

The two further attempts are in Wideband pair's noise share, longer channel and Wideband pair's noise share, smaller load. A longer channel lowers gds, but the replica then sets a lower current density, and the width
that restores the match brings back gds ZL and the input capacitance with it. Only a smaller
load lowers the share, and it reaches 0.65 near 150 ohm, where the gain is 3 dB below its row
and the load's noise term is 1.3. The row is out of reach on a pair without a cascode at this
load, and the plan leaves the cascode out because the load's drop leaves it no room at 1.08 V.
A resistor of about 1/gds (2 kohm) from each output to the opposite input, through a MIM for DC,
would cancel the feedback's current in the source, for about 0.1 dB of noise figure and 0.6 dB
of gain. It changes the plan's topology and the calculation's model of the stage, so it has not
been tried here. The rows stay pending with the figures of the sign-off run.
