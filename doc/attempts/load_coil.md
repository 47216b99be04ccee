# Load coil sweep

A larger load coil raises the tank's Rp = Q omega Ld, and with it the gain, and it lowers the
share of the noise factor that the coil's own loss sets. It also raises the swing that the Q-cell
sees for a given input, so the IIP3 falls. We swept Ld over 4, 5, 6 and 8 nH with the Q-cell held
at the shipped cancellation, and the design keeps 4 nH because no larger coil keeps the IIP3 at
-7.5 dBm or better.

The sweep ran on copies of the degenerated core as it stood before the tune bank (commit
b5fe60e), each re-centred with the tank trim caps CT1 and CT2 of that core. The bank, the damping
RC and the larger pair current came after it and are in the README.

## Set-up

The cancellation is read from the ac bench as x = 1 - Gpeak(code 0) / Gpeak(code k), with Gpeak
the linear peak of the differential voltage gain. Each peak is a parabola through the top three
points of that code's sweep in `ac.txt` and `ac_codeN.txt`, as `peak_ghz` is found. The code-0
peak sits about 12 MHz above the code-4 peak, so x from the peaks is a little lower than x read at
1.96 GHz (0.183 against 0.189 at 4 nH).

For each larger coil the cell's conductance was cut by 4 nH / Ld with its overdrive and its
degeneration N held. MX and the seven DAC unit sinks (MU2A to MU0A) were narrowed by the same
factor, with their lengths and finger counts kept, and RS was lengthened by its inverse. At exactly
4 nH / Ld, x came out at 0.177 to 0.180, because the unit current falls faster than the unit width
as the 2 um long fingers narrow. The 5 nH units, for example, have 0.82 of the width and carry
27.3 uA, 0.78 of the 34.8 uA at 4 nH (bias bench). MX and the units were therefore made 3 to 4%
wider than the plain scaling and RS shorter to match, which puts x at code 4 at 0.184 to 0.185
for every coil, beside 0.183 at 4 nH.

RS lies on its side beside MX2 in the drawn core. Four legs of 21.9 um or more reach past the
tie ring at x = 29.5 um, and Magic then finds two rsil fewer than the schematic. Note that `signoff
sim` still runs on such a core and printed a span of 0 dB, while `signoff extract` names the
mismatch. For 6 and 8 nH the length therefore went into more legs (b = 5 and 7) of about the
shipped 14.6 um, which the layout script draws unchanged. With each bend counted as 0.73 um of
length, as the kit's model does, the product of RS and the cell width stays within 0.2% of the
4 nH cell at every coil.

CT1 and CT2 were then sized to put the tt, code-4 peak of the extracted core within 10 MHz of
1.96 GHz. Load coils in `netlist/pirqtank.spice` and in the bias bench were set to Ld. The sizes of
each copy are in the table below.

The tune bank that will sit across the outputs is not drawn yet. Its every-branch-off state was
emulated by shrinking CT1 and CT2 until the tt, code-4 peak sat at 2.29 GHz (within 4 MHz), the top
of the planned tune range. At ff_cold the bcs caps push that tank higher, to 2.38 to 2.41 GHz at
code 0, which is past the 2.4 GHz end of the ac bench. The all-off copies therefore ran the ac
bench from 1.5 to 2.7 GHz at the same 7.5 MHz step.

## Runs

Every figure below comes from the core extracted by Magic, and netgen matched each extracted core
to its schematic. The DAC unit currents come from the bias bench, which simulates the leaf
schematics. In each copy of the tree:

```
make netlists layout
signoff sim signoff/pirqtank.toml ac --corner tt --samples 0 -j 1 --at code=4 --out build/signoff/ac_tt
signoff sim signoff/pirqtank.toml noise --corner tt --samples 0 -j 1 --out build/signoff/noise_tt
signoff sim signoff/pirqtank.toml iip3 --corner tt --samples 0 -j 1 --out build/signoff/iip3_tt
signoff sim signoff/pirqtank.toml bias --corner tt --samples 0 -j 1 --out build/signoff/bias_tt
signoff extract signoff/pirqtank.toml
```

and in each all-off copy:

```
signoff sim signoff/pirqtank.toml ac --corner tt --samples 0 -j 1 --at code=4 --out build/signoff/ac_tt_off
signoff sim signoff/pirqtank.toml ac --corner ff_cold --samples 0 -j 1 --at code=7 --out build/signoff/ac_ff_off
```

The IIP3 was run at the bench's 5 ps step. The 8 nH slope of 2.86 dB/dB was checked once more
with `.param maxstep=2.5p` in `bench/iip3.sp`, which gave -14.89 dBm at a
slope of 2.86, so the low slope comes from the circuit and not from the step. Every other slope
is 2.95 to 2.99.

## Results

At tt and code 4 unless stated. Gains are at 1.96 GHz. MX has 2 fingers of 0.5 um, the DAC units 6
fingers of 2 um and RS is rsil 0.5 um wide. CT is the side of the square cap_cmim.

| Ld | MX | RS | DAC unit | CT | peak | gain code 0 / 4 / 7 | span | NF | IIP3 (slope) | x code 4 | x code 7 | x code 7, ff_cold, all off (CT) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 nH | 7 um | 4 legs of 14.6 um | 30 um, 34.8 uA | 15.25 um, 351 fF | 1.961 GHz | 20.48 / 22.30 / 22.77 dB | 2.30 dB | 3.00 dB | -7.47 dBm (2.99) | 0.183 | 0.227 | 0.467 (12.63 um, 241 fF) |
| 5 nH | 5.77 um | 4 legs of 17.85 um | 24.72 um, 27.3 uA | 13.4 um, 272 fF | 1.960 GHz | 22.41 / 24.25 / 24.74 dB | 2.33 dB | 2.78 dB | -9.95 dBm (2.97) | 0.185 | 0.230 | 0.472 (11 um, 183 fF) |
| 6 nH | 4.85 um | 6 legs of 13.95 um | 20.7 um, 21.9 uA | 12 um, 218 fF | 1.962 GHz | 23.99 / 25.85 / 26.36 dB | 2.37 dB | 2.62 dB | -12.08 dBm (2.95) | 0.185 | 0.232 | 0.472 (9.78 um, 145 fF) |
| 8 nH | 3.64 um | 8 legs of 13.9 um | 15.6 um, 15.6 uA | 10 um, 152 fF | 1.963 GHz | 26.47 / 28.33 / 28.84 dB | 2.37 dB | 2.41 dB | -14.82 dBm (2.86) | 0.184 | 0.232 | 0.465 (8 um, 97 fF) |

The peak gain at code 0 rises by 20 log(Ld / 4 nH) within 0.01 dB (1.93 dB at 5 nH and 6.02 dB
at 8 nH), so the coil's loss sets the tank's Rp at every size. The IIP3 falls a little faster
than the gain rises, because the cell's own intercept, referred to its swing, is held by the
fixed overdrive and N, while the gain in front of it grows. The noise figure drops by 0.6 dB from 4 to 8 nH. The
all-off x at code 7 and ff_cold hardly moves with Ld, since the cell was scaled to hold x.

## Decision

The rule takes the largest Ld whose IIP3 at tt is -7.5 dBm or better and whose x at code 7,
ff_cold, all off, is 0.55 or less. Every coil meets the x limit with at least 0.078 to spare, but
only 4 nH meets the IIP3 (-7.47 dBm), and 5 nH already misses it by 2.45 dB. The design therefore
keeps the 4 nH load coil. At 6 and 8 nH the IIP3 would also miss the locked -12 dBm row. A larger
coil would need a Q-cell whose intercept grows with Ld, and the 0.2 dB of NF that 5 nH would buy
is not worth the 2.5 dB of IIP3 it costs.
