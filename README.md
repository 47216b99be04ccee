# pirqtank

pirqtank is a 1.96 GHz differential low-noise amplifier for the receive path of a cellular
transceiver, on IHP SG13G2 with sg13_lv MOS, rsil and cap_cmim at 1.2 V. The input is a
common-gate pair with capacitive cross-coupling: each input device's gate is driven from the
opposite input through a MIM capacitor, so the pair sees (1+A) times the input and matches 50 ohm
with about half the gm of a plain common-gate stage, and its share of the noise factor drops by
about the same factor. An LC tank loads the pair, and a cross-coupled NMOS cell whose tail is a
3-bit current DAC trims its Q. A bias generator with a replica of the input device holds the pair's
gm over temperature.

```
          vdd                                   vdd
           |                                     |
         [Ld] 4 nH, off-core                   [Ld]
           |                                     |
 out_p <---+------ MX1 drain     MX2 drain ------+---> out_n     (mixer-quad gates)
           |        gate = out_n  gate = out_p   |
           |              sources = tail <------ dac (d2 d1 d0, vbn)
           |                                     |
          M1 drain                             M2 drain          cg_pair
          M1 gate <--Cc-- in_n      in_p --Cc--> M2 gate
          M1 gate <--Cn-- out_n    out_p --Cn--> M2 gate
          M1 gate <--RB-- vb  <-- bias --> vb --RB--> M2 gate
          M1 source                            M2 source
           |                                     |
 in_p >----+                                     +----< in_n
           |                                     |
         [Ls] 12 nH, off-core                  [Ls]
           |                                     |
          vss                                   vss
```

The datasheet is `doc/datasheet.md`.

## Results

From the sign-off runs `signoff run signoff/pirqtank.toml` and `signoff run
signoff/pirqtank_core.toml` (signoff 1.6c) of 2026-12-24 on the commit that carries this table.
Every locked row is simulated on the core extracted from its layout by Magic (capacitance only,
the coils and the bench fixture around it). Code 4 unless stated. The model's rows compare the
Verilog-A model, fitted at each corner, with the same extracted core.

| row | limit | worst | where | least to greatest |
|---|---|---|---|---|
| gain_typ, voltage gain at 1.96 GHz | at least 14 dB | 22.55 dB | tt | |
| gain | at least 10 dB | 18.37 dB | ss_hot | 18.37 to 22.55 dB |
| nf, noise figure at 1.96 GHz | at most 5.0 dB | 3.29 dB | ss_hot | 2.00 to 3.29 dB |
| nf_typ_stretch (stretch) | at most 3.5 dB | 2.56 dB | tt | |
| s11, worst from 1.8 to 2.1 GHz | at most -8 dB | -12.8 dB | ff_cold | -18.1 to -12.8 dB |
| iip3, two tones of -40 dBm 20 MHz apart | at least -12 dBm | -9.27 dBm | tt | |
| iip3_stretch (stretch) | at least -8 dBm | -9.27 dBm, missed | tt | |
| stability, envelope halving after a kick, codes 0 to 7 | at most 5 ns | 1.63 ns | ff_cold, code 7 | 1.03 to 1.63 ns |
| power at 1.2 V and 27 C | at most 10 mW | 4.64 mW | tt | |
| function_typ, transient gain | at least 14 dB | 22.44 dB | tt | |
| function, transient gain | at least 10 dB | 17.93 dB | ss_hot | 17.93 to 22.44 dB |
| startup, settling after a 100 ns supply ramp | at most 2 us | 0.076 us | ss_hot | |
| gain_mismatch, 20 samples | at least 14 dB | 22.09 dB | tt | 22.09 to 22.84 dB |
| s11_mismatch, 20 samples | at most -8 dB | -13.9 dB | tt | -16.0 to -13.9 dB |
| stability_mismatch, code 7, 20 samples | at most 5 ns | 1.42 ns | tt | 1.41 to 1.42 ns |
| model_gain, model against transistors | at most 1 dB | 0.42 dB | tt | 0.07 to 0.42 dB |
| noise_share, pair's share over a plain common-gate stage | 0.45 to 0.65 | 0.583 | ff_cold | 0.563 to 0.583 |
| noise_calc, calculated noise factor against .noise | at most 10% | 4.0% | ss_hot | 2.1 to 4.0% |

Our own rows, from the same runs. The gain span and the kick amplitude come from the extracted
core like the locked rows. The bias and DAC rows come from the benches of those two leaves,
which simulate their schematics (extraction adds only capacitance, which these DC and start-up
figures barely see). The model rows are the fitted model's own figures at each corner.

| row | limit | worst | where | netlist |
|---|---|---|---|---|
| gain_span, gain at code 7 less code 0 | at least 2 dB | 2.38 dB | tt | extracted |
| kick_amplitude | at most 20 mV | 8.0 mV | ff_cold | extracted |
| bias_gm_temp, pair gm against 27 C, -40 to 105 C at tt | at most 10% | 6.7% | tt, -40 C | schematic |
| bias_gm, pair gm against typical | at most 20% | 16.1% | ff_cold | schematic |
| bias_current | at most 0.4 mA | 0.112 mA | ff_cold | schematic |
| bias_start_forced, from forced-off gates | at most 2 us | 0.069 us | ss_cold | schematic |
| bias_start_slow, after a 1 ms ramp | at most 2 us | 0 us | every corner | schematic |
| dac_headroom, sink drain above saturation at code 7 | at least 50 mV | 143 mV | ss_hot | schematic |
| dac_monotonic | 1 | 1 | every corner | schematic |
| dac_step, worst deviation from the best-fit line | at most 10% of a step | 7.6% | ss_hot | schematic |
| model_gain_level, the model's own gain | at least 10 dB | 18.21 dB | ss_hot | model |
| model_nf_level, the model's own noise figure | at most 5 dB | 3.29 dB | ss_hot | model |
| model_limits_fitted, limits fitted from readable two-tone runs | 1 | 1 | every corner | model |
| core_area, drawn core without coils | at most 60000 um2 | 23024 um2 | | layout |
| core_balance, common mode over differential output | at most -40 dB | -84.3 dB | ss_cold | extracted |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C), ff_cold (1.32 V, -40 C) and ss_cold
(1.08 V, -40 C), with the rsil and MIM corners that go with them. At tt the extracted gain peaks
at 1.960 GHz and the coupling gain A is 0.86. The crossings of the ranges (fast and hot at low
supply, passives against transistors) are recorded in `doc/crossings.md`. What is still open is
listed in `signoff/pending`.

## The drawn core

![pirqtank_core](doc/pirqtank_core.png)

The core without its coils is drawn in Magic by `layout/pirqtank_core.tcl`, which places the
kit's device generators and takes every size from the netlisted leaves. It measures 242 um by
95 um (23024 um2). The pair sits on the centre line with its inputs at the bottom and its outputs
at the top, M1 and M2 interleaved in ten 4-finger units with a dummy at each end, and the
coupling, input shunt, neutralizing and trim caps mirrored about the centre. The bias and the DAC
sit to the right behind a column of substrate ties, the DAC sinks in one row by bit (2 1 2 0 2 1
2) with dummies. `signoff run signoff/pirqtank_core.toml` passes the kit's DRC and LVS on it, and
`layout/rules.py` measures LU.b and the wide-line spacing rules on the same GDS with no
violation.

## The model and the noise calculation

`model/pirqtank.va` models the amplifier with its coils for OpenVAF: a parallel G, C and L on
each input, a tanh transconductance for the pair, a parallel R, L and C on each output with the
Q-cell's tanh negative conductance for the code on the pins, and an input-referred series voltage
and shunt current for the noise. The model bench (`meas/model.py`) fits it to the extracted core
at each corner, from the same decks that it then runs the model in. Codes 0 and 4 fix the two
limits, and code 7 is left as a prediction. `doc/model.md` gives the equations and the fit, and
`make model-sweeps` records gain and IIP3 against code at every corner, and P1dB at tt, in
`doc/model_sweeps.md`.

The calc bench (`meas/calc.py`) finds the input devices and the Q-cell in the extracted netlist
by their nets, biases a copy of each at the extracted circuit's node voltages, and computes the
matched noise factor term by term:

| corner | pair | tank | Q-cell | RB | source coils | F calculated | F from .noise | error | share ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.330 | 0.307 | 0.059 | 0.008 | 0.035 | 1.739 | 1.804 | 3.6% | 0.566 |
| ss_hot | 0.492 | 0.437 | 0.067 | 0.006 | 0.044 | 2.045 | 2.131 | 4.0% | 0.564 |
| ff_cold | 0.235 | 0.224 | 0.053 | 0.013 | 0.027 | 1.551 | 1.584 | 2.1% | 0.583 |
| ss_cold | 0.256 | 0.250 | 0.052 | 0.006 | 0.027 | 1.591 | 1.641 | 3.0% | 0.563 |

The share ratio follows the plan's definitions, (1 + chi)/(1 + A + chi) with chi = gmb/gm, in
which both stages are matched with gds left out. With gds and the load kept, the plain stage needs
a larger device to match and gains from the load's feedback, so the same ratio reads 0.62 to 0.86
(`share_ratio_loaded`, printed and not a row).

## Building and checking

```
make            # netlists the leaves, draws the core, writes its picture, prints the typical ac, noise and tran figures
make test       # what CI runs: the Python tests, the rule script on the core, then signoff run on each configuration
make crossings  # each block's shortest bench at the crossings of the ranges, outside CI
make model-sweeps        # the model's gain and IIP3 against code, and P1dB, from the last sign-off run
make curves              # the datasheet's curves from the last sign-off run
make schematic-pictures  # the leaf schematics as PNG, with ImageMagick
```

They need ngspice, OpenVAF, xschem, Magic, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with its venv
module. The Makefile makes a Python environment with the packages in `requirements.txt` under
`$HOME/.cache/pirqtank-venv`. The project needs the `signoff` command, the sign-off tool of these
machines, which runs the benches at each corner and holds every figure to the specification. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list. `signoff/pirqtank.toml` holds the amplifier's rows on the
extracted core, and `signoff/pirqtank_core.toml` the core's DRC, LVS, extraction and two rows of
its own.

`.ci/run` installs what is missing, then runs `make clean` and `make test`. On a clean clone with
an empty HOME it took 9 minutes 24 seconds on 8 cores on 2026-12-24, both configurations ending in
`SIGNOFF PASS`.

## Planted faults

Each fault is a slip a designer could make, kept as a patch in `tests/faults/` that the sign-off
applies to a copy of the project before it rebuilds and runs the row named below.

| patch | slip | caught by |
|---|---|---|
| `coupling_same_side.patch` | the coupling caps taken from the same-side input, in the schematic and the layout | `s11` |
| `trim_cap_ten_times.patch` | the tank trim caps drawn 156 um long where 15.6 um was meant | `model_gain_level`, the model's own gain |
| `pair_ties_left_out.patch` | the substrate-tie row over the input pair left out of the layout | `make rules` (LU.b) |

## Layout of the tree

| path | contents |
|---|---|
| `xschem/*.sch` | the four leaf schematics, drawn in their topology with the reason for each size |
| `netlist/` | the core, the top level with its coils, and the coil model |
| `model/` | the Verilog-A model of the amplifier |
| `layout/` | the core's layout script, the rule script and the picture script |
| `bench/` | ngspice testbenches and their shared fixture; `bench/model/` holds the model fit's own decks |
| `meas/` | the measurement code that turns bench output into figures, the model fit and the noise calculation |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, kept out of CI |
| `tests/` | tests of the measurement code, the model, the calculation, the rule script and the schematics, test cases and planted faults |
| `doc/` | the datasheet and its curves, the model's description and sweeps, the design review, the design notes, the crossings, and the layout and schematic pictures |

## Known misses

The IIP3 stretch row (-8 dBm) is missed at -9.27 dBm. The Q-cell's trim range and its linearity
pull against each other through the DAC's headroom (design notes, "IIP3 against the trim range").

The noise-figure test on a hot pad keeps one case that fails as expected: a resistor given
`temp=16.85` makes its noise at 317 K in ngspice 45, not 290 K. The noise bench avoids this with a
resistor model of `tnom=0`.

The kit's DRC deck, which `signoff` runs, leaves parts of two rules unchecked. Its LU.b flags an
N+ area only when no part of it lies within 20 um of a tie, and its wide-metal checks miss a gap
beside a wide line. On small test layouts, the kit's `run_drc.py` (tables metal1 and latchup)
reported nothing for two 0.31 um Metal1 lines 0.21 um apart, two 11 um lines 0.3 um apart over
12 um, and an N+ strip running from 8 to 68 um away from its only tie, while `layout/rules.py`
reported all three. CI runs `layout/rules.py` on the core, so these two rules are held by our own
script.

The measurement code reads a figure from a run's log only where its name begins with a letter or
an underscore (`meas/run.py`, `printed`). An ngspice name that begins with `@`, such as a device
parameter, is not read and fails the bench with "not printed". The calculation's decks therefore
copy such parameters into plain names with `let` before they print them.
