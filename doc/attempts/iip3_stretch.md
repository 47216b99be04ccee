# IIP3 stretch row at -8 dBm

The stretch row asks for an IIP3 of -8 dBm at tt and code 4. The chosen Q-cell (MX 3 um by
0.5 um in two fingers, DAC units 30 um by 2 um) gives -9.27 dBm on the extracted core. The IIP3
of the Q-cell grows with its overdrive at a fixed cancellation, and the overdrive comes out of
the DAC's tail voltage, so each attempt below trades the sink headroom and the step error at
ss_hot for IIP3. The row gates nothing, and we keep the chosen sizes for their margins.

Each attempt is a copy of the tree with the sizes changed, the layout remade, and `signoff sim
signoff/pirqtank.toml iip3 --corner tt`, `ac --corner tt` and `dac --corner ss_hot` run on the
extracted core. The limits of our own rows are 2 dB of span, 50 mV of headroom and 10% step error.

| attempt | MX | DAC unit | bias diode | IIP3 (dBm) | span (dB) | headroom at ss_hot (mV) | step error at ss_hot (%) |
|---|---|---|---|---|---|---|---|
| chosen | 3 um, 2 fingers | 30 um by 2 um, 6 fingers | 20 um by 2 um | -9.27 | 2.38 | 143 | 7.6 |
| 1 | 2.5 um, 2 fingers | 35 um by 2 um, 7 fingers | 20 um by 2 um | -8.09 | 2.32 | 78 | 10.3 (missed) |
| 2 | 3 um, 2 fingers | 40 um by 2 um, 8 fingers | 20 um by 2 um | -9.34 | 2.79 | 89 | 9.6 |
| 3 | 2.5 um, 2 fingers | 52.5 um by 3 um, 7 fingers | 30 um by 3 um | -8.06 | 2.33 | 75 | 9.1 |
| 4 | 2.3 um, 2 fingers | 52.5 um by 3 um, 7 fingers | 30 um by 3 um | -7.54 | 2.21 | 57 | 9.9 |
| 5 | 2.1 um, 2 fingers | 52.5 um by 3 um, 7 fingers | 30 um by 3 um | -7.02 | 2.08 | 37 (missed) | 10.8 (missed) |

Attempt 1 shows that more unit current alone buys IIP3 only with a smaller MX, whose higher
overdrive pulls the tail down. Attempt 2 keeps MX and adds current, which raises the cancellation
and the span but not the IIP3. The 3 um long units of attempts 3 to 5 hold the step error down
by their higher output resistance. Attempt 4 meets the stretch row with 7 mV of headroom and 0.1%
of step error to spare at ss_hot, before mismatch, which we do not take for a row that gates
nothing. Attempt 5 shows the edge.
