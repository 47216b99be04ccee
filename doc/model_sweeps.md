# Sweeps on the model

Written by `make model-sweeps` (meas/sweeps.py) on 2026-12-24 from the
models that the sign-off run in `build/signoff/pirqtank` fitted at each corner. Every figure
here comes from the model, except the transistors' IIP3 in the last table, which the same
sign-off run's model bench measured on the extracted core.

## Gain at 1.96 GHz against code (dB, a -40 dBm tone)

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 20.26 | 21.24 | 21.70 | 22.07 | 22.39 | 22.69 | 22.97 | 23.24 |
| ss_hot | 16.31 | 16.68 | 16.84 | 16.96 | 17.06 | 17.15 | 17.23 | 17.30 |
| ff_cold | 19.69 | 20.53 | 20.92 | 21.22 | 21.47 | 21.70 | 21.91 | 22.10 |
| ss_cold | 17.30 | 17.86 | 18.09 | 18.27 | 18.42 | 18.55 | 18.67 | 18.78 |

## IIP3 against code (dBm, two tones of -40 dBm)

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | -4.62 | -10.36 | -9.98 | -9.89 | -9.91 | -9.99 | -10.10 | -10.24 |
| ss_hot | 8.44 | -3.14 | -2.04 | -1.45 | -1.06 | -0.77 | -0.56 | -0.38 |
| ff_cold | 1.32 | -11.21 | -10.69 | -10.50 | -10.43 | -10.43 | -10.47 | -10.53 |
| ss_cold | -5.06 | -8.20 | -7.82 | -7.72 | -7.73 | -7.77 | -7.83 | -7.90 |

## Input 1 dB compression point at tt, code 4 (dBm of available power in the tone)

-16.65

This is the model's own figure. Its tanh forms are fitted to the two-tone products at -40 dBm, and how they carry on up to compression is not fitted. The transistors' compression point is recorded in `doc/figures.md`.

## Model against transistors at tt, two tones of -40 dBm

| code | model IIP3 (dBm) | transistors' IIP3 (dBm) | difference (dB) |
|---|---|---|---|
| 0 | -4.62 | -2.69 | -1.93 |
| 4 | -9.91 | -9.74 | -0.17 |
| 7 | -10.24 | -10.01 | -0.23 |

Codes 0 and 4 are the codes that the limits are fitted at, so their difference shows only the fit's tolerance. At code 7 the Q-cell's conductance is fitted and its limit follows from the model's law, which the difference there checks.

At code 1, which no part of the fit reads, the same run gave a gain of 21.25 dB on the model and 21.27 dB on the transistors (a -40 dBm tone).
