# Sweeps on the model

Written by `make model-sweeps` (meas/sweeps.py) on 2026-12-24 from the
models that the sign-off run in `build/signoff/pirqtank` fitted at each corner. Every figure
here comes from the model, except the transistors' IIP3 in the last table, which the same
sign-off run's model bench measured on the extracted core.

## Gain at 1.96 GHz against code (dB, a -40 dBm tone)

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 20.25 | 21.29 | 21.61 | 21.85 | 22.04 | 22.21 | 22.36 | 22.50 |
| ss_hot | 16.38 | 16.76 | 16.86 | 16.94 | 17.00 | 17.05 | 17.09 | 17.13 |
| ff_cold | 19.78 | 20.76 | 21.07 | 21.29 | 21.47 | 21.63 | 21.76 | 21.88 |
| ss_cold | 17.35 | 17.96 | 18.13 | 18.25 | 18.34 | 18.42 | 18.49 | 18.55 |

## IIP3 against code (dBm, two tones of -40 dBm)

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | -4.70 | -9.18 | -8.02 | -7.59 | -7.40 | -7.33 | -7.31 | -7.33 |
| ss_hot | 8.32 | -2.79 | -0.40 | 0.92 | 1.80 | 2.44 | 2.94 | 3.33 |
| ff_cold | 1.42 | -12.49 | -10.58 | -9.50 | -8.78 | -8.25 | -7.84 | -7.53 |
| ss_cold | -5.30 | -9.02 | -7.82 | -7.43 | -7.29 | -7.23 | -7.23 | -7.24 |

## Input 1 dB compression point at tt, code 4 (dBm of available power in the tone)

-14.45

This is the model's own figure. Its tanh forms are fitted to the two-tone products at -40 dBm, and how they carry on up to compression is not fitted. The transistors' compression point is recorded in `doc/figures.md`.

## Model against transistors at tt, two tones of -40 dBm

| code | model IIP3 (dBm) | transistors' IIP3 (dBm) | difference (dB) |
|---|---|---|---|
| 0 | -4.70 | -2.76 | -1.94 |
| 4 | -7.40 | -7.32 | -0.08 |
| 7 | -7.33 | -6.20 | -1.13 |

Codes 0 and 4 are the codes that the limits are fitted at, so their difference shows only the fit's tolerance. At code 7 the Q-cell's conductance is fitted and its limit follows from the model's law, which the difference there checks.

At code 1, which no part of the fit reads, the same run gave a gain of 21.30 dB on the model and 21.25 dB on the transistors (a -40 dBm tone).
