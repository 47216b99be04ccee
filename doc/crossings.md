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

From `make crossings` with every amplifier bench on the core extracted from its layout (Ct
trimmed to 15.6 um), code 4 unless stated. The dac and bias benches simulate their leaves'
schematics, as in sign-off.

| figure | ss_cold | ff_hot_low | ss_passives_fast | ff_passives_slow | binding limit |
|---|---|---|---|---|---|
| gain (dB) | 19.76 | 21.41 | 18.39 | 20.98 | at least 10 |
| worst S11, 1.8 to 2.1 GHz (dB) | -16.2 | -15.7 | -18.1 | -13.0 | at most -8 |
| gain peak (GHz) | 1.883 | 1.960 | 2.060 | 1.874 | |
| coupling gain A | 0.86 | 0.85 | 0.81 | 0.87 | |
| gain span, code 0 to 7 (dB) | 1.24 | 1.81 | 1.39 | 1.27 | 2 at tt only |
| noise figure (dB) | 2.15 | 3.12 | 3.41 | 1.92 | at most 5 |
| kick halving, codes 0 to 7 (ns) | 1.05 to 1.46 | 1.01 to 1.29 | 1.00 to 1.29 | 1.05 to 1.55 | at most 5 |
| kick amplitude, worst code (mV) | 6.7 | 7.0 | 7.8 | 6.8 | at most 20 |
| DAC headroom at code 7 (mV) | 230 | 229 | 143 | 521 | at least 50 |
| DAC step error (%) | 5.9 | 6.8 | 7.6 | 4.4 | at most 10 |
| DAC monotonic | 1 | 1 | 1 | 1 | 1 |
| pair gm (mS) | 13.14 | 13.11 | 11.65 | 15.87 | |
| pair gm against typical (%) | 1.4 | 1.7 | 12.6 | 19.1 | at most 20 |
| bias current (mA) | 0.092 | 0.103 | 0.095 | 0.112 | at most 0.4 |
| bias start from forced-off gates (us) | 0.069 | 0.051 | 0.056 | 0.055 | at most 2 |
| bias start after a 1 ms ramp (us) | 0 | 0 | 0 | 0 | at most 2 |
| supply start-up (us) | 0.062 | 0.044 | 0.048 | 0.035 | at most 2 |

No block stopped working and no binding row was missed. The run reports two rows as missed,
both rows that bind at tt only and that `signoff sim` judges at whatever corner it is given:

- `gain_span` is 1.24 to 1.81 dB. Away from tt the tank's peak moves with the MIM corner (1.874
  to 2.060 GHz), so the Q-cell's extra gain lands partly off 1.96 GHz. The span is a trim range
  chosen at tt, and no corner row is kept for it.
- `bias_gm_temp` reads 10.2% (ss_cold at 105 C), 12.6% (ss_passives_fast at 105 C) and 19.1%
  (ff_passives_slow at -40 C). The row's figure is taken against the 27 C value at tt, so at
  these corners it holds the process spread as well as the drift, and the `bias_gm` row (20%)
  is the one that binds there. Its closest case is ff_passives_slow at 19.1%, where fast
  transistors meet slow rsil in the replica's source resistor.
