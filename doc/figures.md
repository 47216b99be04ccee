# Recorded figures

These figures take too long for CI or are needed only once, so they are made with `signoff sim`
outside CI and recorded here with the command that made them. Each comes from the cascoded
core extracted from its layout by Magic (capacitance only), with the coils and the bench
fixture around it, at code 4. The runs were made on 2026-12-24 with signoff 1.6c on commit
cdf9f28, the first cascoded sizing with 22 pair fingers, except where a section names another
commit.

## Time step of the two-tone bench

A two-tone intercept read from a transient moves with the simulator's maximum time step. The
iip3 bench therefore takes its step from the parameter `maxstep`, and we run it at a step and at
half of it. The bench keeps the larger step once halving it moves the IIP3 by 0.05 dB or less.

```
signoff sim signoff/pirqtank.toml iip3 --corner tt --samples 0 --at maxstep=10p --out build/steps/10p
signoff sim signoff/pirqtank.toml iip3 --corner tt --samples 0 --at maxstep=5p --out build/steps/5p
signoff sim signoff/pirqtank.toml iip3 --corner tt --samples 0 --at maxstep=2.5p --out build/steps/2.5p
```

| maximum step | IIP3, -40 dBm tones | IIP3, -45 dBm tones | IM3 slope | change from the step before | run time |
|---|---|---|---|---|---|
| 10 ps | -10.770 dBm | -10.827 dBm | 2.977 | | 2 min 15 s |
| 5 ps | -10.890 dBm | -10.952 dBm | 2.975 | -0.120 dB | 3 min 55 s |
| 2.5 ps | -10.888 dBm | -10.951 dBm | 2.975 | +0.002 dB | 7 min 15 s |

The figure has settled at 5 ps, which `bench/iip3.sp` uses. On the matched sizing (commit
7b453cd) the bench gave -9.85 dBm at 5 ps in the sign-off run and -9.91 dBm at 2.5 ps
(`signoff sim signoff/pirqtank.toml iip3 --corner tt --samples 0 --at maxstep=2.5p`, 7 min 46 s),
a change of 0.06 dB, just over the 0.05 dB we aimed for. The bench keeps 5 ps, because the
difference is small against the 2.1 dB margin to the -12 dBm limit and the 2.5 ps run would nearly
double the bench's time in CI; the IIP3 is quoted at -9.85 dBm with that 0.06 dB step error. The iip3 bench runs once, for the tt
rows. The model bench runs the same deck at codes 0, 4 and 7 on the transistors and several
more times on the model at each corner, and took 10 to 12 minutes a corner on the cascoded core
(about 4 minutes a corner at the 10 ps step before the cascode).

On the degenerated Q-cell (commit ec0af46) the bench gave -7.47 dBm at 5 ps and -7.53 dBm at
2.5 ps (`signoff sim signoff/pirqtank.toml iip3 --corner tt --samples 0 --at maxstep=2.5e-12`,
4 min 56 s), again a change of 0.06 dB, with the IM3 slope at 2.99 in both runs. The run was
made on the working tree just before that commit, with the same circuit and layout.

The smaller step does not read everywhere. At ss_cold and code 0 the 10 ps run gives -5.54 dBm
(IM3 slope 2.91), while at 5 ps the lower IM3 product (32 uV) lies less than 20 dB above the
spectrum's floor next to it (49 uV), so the bench prints no figure:

```
signoff sim signoff/pirqtank.toml iip3 --corner ss_cold --samples 0 --at code=0 --at maxstep=10p
signoff sim signoff/pirqtank.toml iip3 --corner ss_cold --samples 0 --at code=0 --at maxstep=5p
```

The model bench fitted the pair's limit from that run, so at ss_cold it left the model linear
and printed `model_limits_fitted = 0`, which missed its row. The model bench's own two-tone runs
now take a 10 ps step, transistors and model alike, which reads at every corner. At 5 ps the off-grid bins beside the
tones hold up to 97 uV (about 52 dB below the tones, against 9 nV at 10 ps), as a slow change of
the tones' amplitude inside the window would leave. Its cause is not yet known.

## Input 1 dB compression point

`bench/p1db.sp` drives one 1.96 GHz tone through the balun at -40 dBm and then from -30 dBm to
0 dBm in 1 dB steps, 32 levels in all, with `alterparam` and `reset` between them. The gain is
the differential output over the differential input-pin voltage, read over 20 to 45 ns, and the
level is the tone's available power. `python3 -m meas.post p1db` takes the gain at -40 dBm as the
small-signal gain and interpolates linearly between the two levels around the first one whose
gain lies 1 dB or more below it. A sweep that never falls 1 dB prints no figure.

```
make compression
```

which runs `signoff sim extras/pirqtank.toml p1db --corner tt,ss_hot,ff_cold,ss_cold --at
tune_code=0,7 --samples 0 -j 4`, with the tune bank all off (code 0) and at its default code 7.

| corner | tune code | small-signal gain, -40 dBm tone | input 1 dB compression point | largest drop, at 0 dBm |
|---|---|---|---|---|
| tt | 7 | 21.88 dB | -15.8 dBm | 9.2 dB |
| ss_hot | 7 | 18.28 dB | -11.6 dBm | 7.4 dB |
| ff_cold | 7 | 21.81 dB | -17.3 dBm | 7.6 dB |
| ss_cold | 7 | 19.73 dB | -13.9 dBm | 8.6 dB |
| tt | 0 | 12.65 dB | -6.0 dBm | 2.5 dB |
| ss_hot | 0 | 12.60 dB | -5.3 dBm | 2.9 dB |
| ff_cold | 0 | 12.18 dB | -7.1 dBm | 2.2 dB |
| ss_cold | 0 | 13.24 dB | -7.4 dBm | 3.4 dB |

These come from the tuned core of commit 975f38a, run on 2026-12-25, where the eight runs took
about an hour on four cores while other runs shared the machine. With the bank all off the tank
peaks near 2.3 GHz, so the 1.96 GHz tone sits 9 dB below the peak's gain and compresses about
9 dB later. The default code's points lie within 0.1 dB of the untuned core's at tt and 1.9 dB
below at ss_hot, where the bank centres the tank and the gain is 0.9 dB higher. No switched
branch shows up as a compression of its own at either code, which is what the pull-up of the
off switches' nodes is for.

The figures below come from the core before the tune bank, with the degenerated Q-cell.

| corner | small-signal gain, -40 dBm tone | input 1 dB compression point | largest drop, at 0 dBm |
|---|---|---|---|
| tt | 22.16 dB | -15.7 dBm | 8.0 dB |
| ss_hot | 17.35 dB | -9.7 dBm | 4.2 dB |
| ff_cold | 21.28 dB | -12.8 dBm | 7.1 dB |
| ss_cold | 18.71 dB | -11.4 dBm | 4.6 dB |

These figures come from the core with the degenerated Q-cell, run on commit ec0af46 on
2026-12-24, where the four corners took 23 minutes on two cores while other runs shared the
machine. The matched cascoded core before it (commit 7b453cd) gave -16.4, -7.7, -16.0 and
-10.1 dBm, and the first cascoded sizing with 22 fingers (commit cdf9f28) -17.1, -8.3, -17.8 and
-10.6 dBm. On commit cdf9f28 the gain over 10 to 22 ns of each record lay within 0.06 dB of the
gain over 20 to 45 ns at every level and corner, so the fast part of the response had settled.
The bias network's own settling under a large tone takes microseconds and is not in these
figures. The degenerated cell moved the compression point up by 0.7 dB at tt and 3.2 dB at
ff_cold, where the cell carries the most current, and down by 2.0 dB at ss_hot.

The fitted model gives its own compression point (`make model-sweeps`), which is the model's and
not the circuit's. Its tanh forms are fitted to the two-tone products at -40 dBm and saturate
more gently than the transistors.
