# Crossings

The sign-off corners pair slow process with low supply and fast process with high supply, and
move the passives with the transistors. The crossings below take the other combinations that
the specification's ranges allow, and each block's shortest bench runs once at each of them.
They are made by `make crossings`, which runs `signoff sim crossings/pirqtank.toml BENCH
--corner CORNER --samples 0` for the benches ac, noise, kick, dac, bias, bias_start and startup,
and writes everything they print to `build/crossings.log`. They are not part of CI.

| corner | process | supply | temperature | rsil and MIM |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 105 C | typical |
| ss_passives_fast | ss | 1.08 V | 105 C | bcs |
| ff_passives_slow | ff | 1.32 V | -40 C | wcs |

ss_cold is also a sign-off corner. It is repeated here so the table holds every crossing.

## Figures

From `make crossings` on 2026-12-24 (commit ec0af46, 3 minutes 40 seconds, while other runs
shared the machine), with every amplifier bench on the core with the degenerated Q-cell extracted
from its layout, code 4 unless stated. The dac and bias benches simulate their leaves'
schematics, as in sign-off.

| figure | ss_cold | ff_hot_low | ss_passives_fast | ff_passives_slow | binding limit |
|---|---|---|---|---|---|
| gain (dB) | 19.29 | 21.43 | 18.03 | 19.58 | at least 10 |
| worst S11, 1.8 to 2.1 GHz (dB) | -23.7 | -24.1 | -24.5 | -19.5 | at most -8 |
| gain peak (GHz) | 1.890 | 1.958 | 2.053 | 1.879 | |
| coupling gain A | 0.90 | 0.88 | 0.88 | 0.89 | |
| Q-cell degeneration N | 1.48 | 1.49 | 1.41 | 1.54 | 1.4 to 1.6 at tt only |
| gain span, code 0 to 7 (dB) | 0.97 | 1.70 | 1.46 | 0.86 | 2 at tt only |
| noise figure (dB) | 2.49 | 3.60 | 3.85 | 2.34 | at most 5 |
| kick halving, codes 0 to 7 (ns) | 1.15 to 1.52 | 1.13 to 1.39 | 1.14 to 1.45 | 1.14 to 1.54 | at most 5 |
| kick amplitude, worst code (mV) | 6.9 | 7.2 | 8.1 | 6.8 | at most 20 |
| DAC headroom at code 7 (mV) | 253 | 248 | 186 | 533 | at least 50 |
| DAC step error (%) | 5.9 | 7.7 | 7.4 | 5.3 | at most 10 |
| DAC monotonic | 1 | 1 | 1 | 1 | 1 |
| pair gm (mS) | 10.66 | 10.32 | 9.50 | 11.77 | |
| pair gm against typical (%) | 0.8 | 4.0 | 11.7 | 9.5 | at most 20 |
| bias current (mA) | 0.096 | 0.106 | 0.102 | 0.105 | at most 0.4 |
| bias start from forced-off gates (us) | 0.236 | 0.121 | 0.176 | 0.105 | at most 2 |
| bias start after a 1 ms ramp (us) | 0 | 0 | 0 | 0 | at most 2 |
| supply start-up (us) | 0.254 | 0.143 | 0.199 | 0.110 | at most 2 |

No block stopped working and no binding row was missed. The run reports three rows as missed,
each a row that binds at tt only and that `signoff sim` judges at whatever corner it is given:

- `gain_span` is 0.86 to 1.70 dB at the four crossings. Away from tt the tank's peak moves with
  the MIM corner (1.879 to 2.053 GHz), so the Q-cell's extra gain lands partly off 1.96 GHz, and
  the degenerated cell's cancellation grows less with the code than the undegenerated cell's did
  (1.30 to 2.34 dB at the same crossings). The span is a trim range chosen at tt, and no corner
  row is kept for it.
- `nf_typ_stretch` reads 3.60 dB at ff_hot_low and 3.85 dB at ss_passives_fast, against the
  stretch figure of 3.5 dB that the specification sets at tt. The binding 5 dB row holds.
- `bias_gm_temp` reads 11.7% at ss_passives_fast and 105 C. The row is taken at tt against the
  bench's own 27 C run, and at this crossing the figure holds the process spread as well, so
  the `bias_gm` row (20%) is the one that binds there.

The crossings of the earlier cores are in the history of this page.
