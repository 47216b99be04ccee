# Sweeps on the model

Written by `make model-sweeps` (meas/sweeps.py) on 2026-12-24 from the
models that the sign-off run in `build/signoff/pirqtank` fitted at each corner. Every figure
here comes from the model, except the transistors' IIP3 in the last table, which the same
sign-off run's model bench measured on the extracted core.

## Gain at 1.96 GHz against code (dB, a -40 dBm tone)

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 20.86 | 21.74 | 22.16 | 22.49 | 22.78 | 23.05 | 23.30 | 23.53 |
| ss_hot | 16.94 | 17.31 | 17.46 | 17.58 | 17.69 | 17.77 | 17.86 | 17.93 |
| ff_cold | 20.67 | 21.43 | 21.78 | 22.05 | 22.29 | 22.50 | 22.69 | 22.86 |
| ss_cold | 17.92 | 18.46 | 18.69 | 18.87 | 19.01 | 19.14 | 19.26 | 19.36 |

## IIP3 against code (dBm, two tones of -40 dBm)

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | -2.47 | -10.01 | -9.47 | -9.30 | -9.26 | -9.31 | -9.39 | -9.51 |
| ss_hot | 7.70 | -3.30 | -2.23 | -1.66 | -1.27 | -1.00 | -0.78 | -0.61 |
| ff_cold | 1.75 | -10.92 | -10.34 | -10.09 | -9.98 | -9.94 | -9.94 | -9.96 |
| ss_cold | -4.71 | -8.18 | -7.72 | -7.59 | -7.56 | -7.58 | -7.63 | -7.69 |

## Input 1 dB compression point at tt, code 4 (dBm of available power in the tone)

-12.80

## Model against transistors at tt, two tones of -40 dBm

| code | model IIP3 (dBm) | transistors' IIP3 (dBm) | difference (dB) |
|---|---|---|---|
| 0 | -2.47 | -2.33 | -0.14 |
| 4 | -9.26 | -9.27 | +0.00 |
| 7 | -9.51 | -9.41 | -0.10 |

Codes 0 and 4 are the codes that the cubic terms are fitted at, so their difference shows only the fit's tolerance. Code 7 is a prediction.
