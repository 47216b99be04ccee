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

## The degenerated cell

The attempts above changed only sizes. The cell now has a rsil resistor Rs in series with each
MX source, both arms on the common tail, and N = 1 + gm Rs is read at 1.96 GHz from the ac bench.
Each trial below is a copy of the leaf netlists with the sizes changed, run on the schematic with
`signoff sim signoff/pirqtank.toml BENCH --corner CORNER --samples 0 --schematic` for ac and iip3
at tt and dac at ss_hot. The schematic peaks near 2.0 GHz, 2% above the extracted core, so these
IIP3 figures compare trials with each other. The extracted figure of the chosen cell is in the
README.

| trial | MX | Rs (straight rsil, 0.5 um wide) | DAC unit | N | IIP3 (dBm) | span (dB) | headroom at ss_hot (mV) | step error at ss_hot (%) |
|---|---|---|---|---|---|---|---|---|
| undegenerated | 3 um | none | 6 fingers, 35 uA | 1.01 | -9.81 | 2.83 | 143 | 7.6 |
| a | 4.5 um | 50 um | 9 fingers, 52 uA | 1.43 | -6.31 | 2.38 | | |
| b | 4.5 um | 56 um | 9 fingers | 1.48 | -5.93 | 2.25 | -1 (missed) | 17.5 (missed) |
| c | 4.5 um | 50 um | 8 fingers | 1.41 | -6.44 | 2.30 | 45 (missed) | 13.4 (missed) |
| d | 6 um | 40 um | 9 fingers | 1.40 | -8.12 | 3.00 | 84 | 11.4 (missed) |
| e | 6 um | 50 um | 7 fingers | 1.43 | -7.51 | 2.48 | 123 | 10.1 (missed) |
| f | 6 um | 60 um | 7 fingers | 1.51 | -6.68 | 2.25 | 103 | 11.2 (missed) |
| g | 8 um | 60 um | 6 fingers | 1.53 | -7.80 | 2.36 | 177 | 8.3 |
| h | 8 um | 65 um | 6 fingers | 1.56 | -7.37 | 2.25 | 168 | 8.8 |
| i | 10 um | 55 um | 6 fingers | 1.53 | -8.94 | 2.61 | 211 | 6.7 |
| j | 7 um | 60 um | 6 fingers | 1.50 | -7.43 | 2.27 | 161 | 8.9 |
| k | 7 um | 65 um | 6 fingers | 1.54 | -7.02 | 2.17 | 152 | 9.4 |
| chosen | 7 um | 4 legs of 14.6 um | 6 fingers | 1.50 | -7.10 | 2.19 | 159 | 8.9 |

Units of 3 um length with the bias diode and MS made 3 um long as well (trials a and d again)
moved the step error by about 1%, because the units sit in soft saturation at 105 C. The
chosen cell is trial j with the arms folded into four legs, whose bends add about 2 um of
length. It keeps the DAC and the bias unchanged.
