# Integration figures

These are the figures that a receiver needs around pirqtank, measured on the core extracted from its layout by Magic (capacitance only) with its coils and the bench fixture. The core was built from commit ec0af46. `make integration` makes every run below and writes this page (meas/integration.py), so the page is refreshed by running it again. Code 4 unless stated.

## Ports and stability

The two-port is the amplifier with its coils between two 50 ohm ports, each through an ideal 1:2 balun (100 ohm differential at the pins), solved by ngspice's `sp` analysis. The mixer load is left off the outputs, so the output impedance is the amplifier's own at out_p and out_n, and it is inductive at 1.96 GHz at tt because the tank is tuned with the mixer's gates in place. The stability factor mu (Edwards-Sinsky) is taken from 0.1 to 10 GHz in 10 MHz steps, alone and again with the fixture's mixer load on the outputs. S21 is small because the amplifier is built to drive the mixer's gates, not 100 ohm. Its voltage gain into the mixer load is in the last table.

| figure | tt, code 4 | ff_cold, code 7 | unit |
|---|---|---|---|
| S12 at 1.96 GHz | -53.2 | -55.1 | dB |
| S21 at 1.96 GHz | -0.60 | -0.28 | dB |
| S11 at 1.96 GHz | -25.0 | -21.3 | dB |
| S22 at 1.96 GHz | -1.40 | -1.15 | dB |
| output impedance, real | 1172 | 426 | ohm |
| output impedance, imaginary | 293 | 674 | ohm |
| least mu | 0.995 | 0.989 |  |
| where | 5.75 | 4.61 | GHz |
| least mu with the mixer load | 0.996 | 0.989 |  |
| where | 5.73 | 4.60 | GHz |

From the runs `sparam_tt` and `sparam_ff_cold`. mu falls below 1 (least 0.989, at ff_cold at code 7), so the differential two-port is not unconditionally stable over the whole sweep. Note that the load coils' model holds its series resistance at the 1.96 GHz value, so above the band the coils lose less than a real coil and the Q-cell's negative conductance at the output is less damped than it will be.

## Supply current

The supply current is taken from an operating point, and again at the end of a 4 us transient after a 100 ns supply ramp, because a failed operating point can leave the bias loop off without an error.

| corner | operating point (mA) | after the ramp (mA) |
|---|---|---|
| tt | 2.923 | 2.923 |
| ss_hot | 3.020 | 3.020 |
| ff_cold | 2.917 | 2.917 |
| ss_cold | 2.657 | 2.657 |

From the run `dc`.

## Standby and wake-up

In standby the reference is cut (its 20 uA source and its 1 Mohm both) and the code is 0. The reference then steps on in 1 ns, and the wake-up time runs from the step reaching 90% until the supply current stays within 5% of its final value.

| corner | standby (uA) | awake, code 0 (mA) | wake-up (us) |
|---|---|---|---|
| tt | 2.178 | 2.783 | 0.182 |
| ss_hot | 10.481 | 2.890 | 0.223 |
| ff_cold | 0.434 | 2.766 | 0.148 |
| ss_cold | 0.010 | 2.530 | 0.234 |

From the run `wake`.

## DC levels

Levels in volts from the operating point, in the fixture (code pins through 1 kohm, the inputs on their source coils, the outputs on their load coils).

| pin | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| vdd | 1.200 | 1.080 | 1.320 | 1.080 |
| in_p | 0.020 | 0.020 | 0.020 | 0.018 |
| in_n | 0.020 | 0.020 | 0.020 | 0.018 |
| out_p | 1.193 | 1.073 | 1.313 | 1.074 |
| out_n | 1.193 | 1.073 | 1.313 | 1.074 |
| iref | 0.313 | 0.319 | 0.302 | 0.379 |
| d2 | 1.200 | 1.080 | 1.320 | 1.080 |
| d1 | 0.000 | 0.000 | 0.000 | 0.000 |
| d0 | 0.000 | 0.000 | 0.000 | 0.000 |
| vb (inner) | 0.690 | 0.732 | 0.656 | 0.769 |
| vcas (inner) | 1.200 | 1.080 | 1.320 | 1.080 |
| tail (inner) | 0.618 | 0.469 | 0.768 | 0.469 |

From the run `dc`.

## Gain, noise figure and IIP3 against code

At tt, from the sign-off's own ac, noise and iip3 benches at each code.

| code | gain (dB) | worst S11, 1.8 to 2.1 GHz (dB) | noise figure (dB) | IIP3 (dBm) |
|---|---|---|---|---|
| 0 | 20.48 | -22.7 | 2.78 | -2.93 |
| 1 | 21.35 | -22.6 | 2.90 | -10.86 |
| 2 | 21.77 | -22.6 | 2.95 | -9.23 |
| 3 | 22.07 | -22.6 | 2.98 | -8.20 |
| 4 | 22.30 | -22.6 | 3.00 | -7.47 |
| 5 | 22.49 | -22.6 | 3.02 | -6.96 |
| 6 | 22.64 | -22.6 | 3.03 | -6.60 |
| 7 | 22.77 | -22.6 | 3.04 | -6.35 |

From the run `codes`.

## Runs

| run | command | finished |
|---|---|---|
| `sparam_tt` | `signoff sim extras/pirqtank.toml sparam --corner tt --samples 0 -j 2 --out build/signoff/integration/sparam_tt` | 2026-12-24 |
| `sparam_ff_cold` | `signoff sim extras/pirqtank.toml sparam --corner ff_cold --at code=7 --samples 0 -j 2 --out build/signoff/integration/sparam_ff_cold` | 2026-12-24 |
| `dc` | `signoff sim extras/pirqtank.toml dc --corner tt,ss_hot,ff_cold,ss_cold --samples 0 -j 2 --out build/signoff/integration/dc` | 2026-12-24 |
| `wake` | `signoff sim extras/pirqtank.toml wake --corner tt,ss_hot,ff_cold,ss_cold --samples 0 -j 2 --out build/signoff/integration/wake` | 2026-12-24 |
| `codes` | `signoff sim extras/pirqtank.toml ac noise iip3 --corner tt --at code=0,1,2,3,4,5,6,7 --samples 0 -j 2 --out build/signoff/integration/codes` | 2026-12-24 |
