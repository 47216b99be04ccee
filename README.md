# pirqtank

pirqtank is a 1.96 GHz differential low-noise amplifier for the receive path of a cellular
transceiver, on IHP SG13G2 with sg13_lv MOS, rsil and cap_cmim at 1.2 V. The input is a
common-gate pair with capacitive cross-coupling: each input device's gate is driven from the
opposite input through a MIM capacitor, so the pair sees (1+A) times the input and matches 50 ohm
with about half the gm of a plain common-gate stage, and its share of the noise factor drops by
about the same factor. A cascode keeps the pair's drain off the tank. An LC tank loads the
cascodes, and a cross-coupled NMOS cell whose tail is a 3-bit current DAC trims its Q. Each of
that cell's sources reaches the tail through its own resistor, which degenerates the cell by
about 1.5 and raises its intercept. A bias generator with a cascoded replica of the input device
holds the pair's gm, and with it the match. A 4-bit bank of switched MIM capacitors across the
outputs tunes the tank over the receive band from static pins, and a small RC on each output
keeps the amplifier stable above the band.

```
          vdd                                   vdd
           |                                     |
         [Ld] 4 nH, off-core                   [Ld]
           |                                     |
 out_p <---+------ tune bank (t3 t2 t1 t0) ------+---> out_n     (mixer-quad gates)
           |--[RDP]--[CDP]--vss   vss--[CDN]--[RDN]--|   damping RC, 300 ohm and 58 fF
           +------ MX1 drain     MX2 drain ------+
           |        gate = out_n  gate = out_p   |
           |        source_p      source_n       |
           |         [RS1]          [RS2]        |   0.79 kohm rsil each
           |              tail <---------------- dac (d2 d1 d0, vbn)
           |                                     |
          MC1 drain                           MC2 drain         cascodes, gates on vcas
          MC1 source = drain_p     drain_n = MC2 source         (vdd through RCAS, CCAS to vss)
          M1 drain                             M2 drain          cg_pair
          M1 gate <--Cc-- in_n      in_p --Cc--> M2 gate
          M1 gate <--RB-- vb  <-- bias --> vb --RB--> M2 gate
          M1 source                            M2 source
           |                                     |
 in_p >----+                                     +----< in_n
           |                                     |
         [Ls] 24 nH, off-core                  [Ls]
           |                                     |
          vss                                   vss
```

The datasheet is `doc/datasheet.md`.

## Results

From the sign-off runs `signoff run signoff/pirqtank.toml` and `signoff run
signoff/pirqtank_core.toml` (signoff 1.6c) of 2026-12-24, made by `.ci/run` in a fresh clone of
commit ec0af46. The runs on commits 59e8ce6 and 2866048, which add documents, the pending list,
two refactors of the measurement code and the integration target, printed the same figures. Every locked
row is simulated on the core extracted from its layout by Magic (capacitance only, the coils and
the bench fixture around it). Code 4 unless stated. The model's rows compare the Verilog-A model,
fitted at each corner, with the same extracted core.

| row | limit | worst | where | least to greatest |
|---|---|---|---|---|
| gain_typ, voltage gain at 1.96 GHz | at least 14 dB | 22.30 dB | tt | |
| gain | at least 10 dB | 17.87 dB | ss_hot | 17.87 to 22.30 dB |
| nf, noise figure at 1.96 GHz | at most 5.0 dB | 3.73 dB | ss_hot | 2.42 to 3.73 dB |
| nf_typ_stretch (stretch) | at most 3.5 dB | 3.00 dB | tt | |
| s11, worst from 1.8 to 2.1 GHz | at most -8 dB | -19.8 dB | ff_cold | -27.3 to -19.8 dB |
| iip3, two tones of -40 dBm 20 MHz apart | at least -12 dBm | -7.47 dBm | tt | |
| iip3_stretch (stretch) | at least -8 dBm | -7.47 dBm | tt | |
| stability, envelope halving after a kick, codes 0 to 7 | at most 5 ns | 1.76 ns | ff_cold, code 7 | 1.14 to 1.76 ns |
| power at 1.2 V and 27 C | at most 10 mW | 3.51 mW | tt | |
| function_typ, transient gain | at least 14 dB | 22.16 dB | tt | |
| function, transient gain | at least 10 dB | 17.35 dB | ss_hot | 17.35 to 22.16 dB |
| startup, settling after a 100 ns supply ramp | at most 2 us | 0.254 us | ss_cold | 0.087 to 0.254 us |
| gain_mismatch, 20 samples | at least 14 dB | 21.79 dB | tt | 21.79 to 22.79 dB |
| s11_mismatch, 20 samples | at most -8 dB | -20.3 dB | tt | -25.0 to -20.3 dB |
| stability_mismatch, code 7, 20 samples | at most 5 ns | 1.49 ns | tt | 1.49 to 1.49 ns |
| model_gain, model against transistors | at most 1 dB | 0.32 dB | ss_cold | 0.006 to 0.32 dB |
| noise_share, pair's share over a plain common-gate stage, calculated | 0.45 to 0.65 | 0.632 | ss_hot | 0.522 to 0.632 |
| noise_calc, calculated noise factor against .noise | at most 10% | 7.0% | ss_hot | 4.8 to 7.0% |

Our own rows, from the same runs. The bias and DAC rows come from the benches of those two leaves,
which simulate their schematics (extraction adds only capacitance, which these DC and start-up
figures barely see, and it draws RS 5% shorter, so the DAC's tail sits a little higher on the core
than in its bench). The model rows are the fitted model's own figures at each corner. The others
come from the extracted core.

| row | limit | worst | where | netlist |
|---|---|---|---|---|
| share_simulated, pair's part from .noise over the plain stage re-matched | 0.45 to 0.65 | 0.492 | ff_cold | extracted, 0.492 to 0.582 |
| share_agreement, calculated share against simulated | at most 10% | 8.6% | ss_hot | extracted |
| cascode_pole, the pair's drain node | at least 12 GHz | 13.8 GHz | ss_hot | extracted |
| gain_span, gain at code 7 less code 0 | at least 2 dB | 2.30 dB | tt | extracted |
| qcell_degeneration, the Q-cell's N at 1.96 GHz | 1.4 to 1.6 | 1.481 | tt | extracted |
| kick_amplitude | at most 20 mV | 8.3 mV | ff_cold | extracted |
| bias_gm_temp, pair gm against its own 27 C run, -40 to 105 C at tt | at most 10% | 5.8% | tt, 105 C | schematic |
| bias_gm, pair gm against typical | at most 20% | 9.3% | ss_hot | schematic |
| bias_current | at most 0.4 mA | 0.105 mA | ff_cold | schematic |
| bias_start_forced, from forced-off gates | at most 2 us | 0.236 us | ss_cold | schematic |
| bias_start_slow, after a 1 ms ramp | at most 2 us | 0 us | every corner | schematic |
| dac_headroom, sink drain above saturation at code 7 | at least 50 mV | 159 mV | ss_hot | schematic |
| dac_monotonic | 1 | 1 | every corner | schematic |
| dac_step, worst deviation from the best-fit line | at most 10% of a step | 8.9% | ss_hot | schematic |
| model_gain_level, the model's own gain | at least 10 dB | 17.57 dB | ss_hot | model |
| model_nf_level, the model's own noise figure | at most 5 dB | 3.73 dB | ss_hot | model |
| model_limits_fitted, limits fitted from readable two-tone runs | 1 | 1 | every corner | model |
| core_area, drawn core without coils | at most 60000 um2 | 35997 um2 | | layout |
| core_balance, common mode over differential output | at most -40 dB | -77.9 dB | ff_cold | extracted |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C), ff_cold (1.32 V, -40 C) and ss_cold
(1.08 V, -40 C), with the rsil and MIM corners that go with them. At tt the extracted gain peaks
at 1.961 GHz, the coupling gain A is 0.88 (0.87 to 0.90 over the corners), and the input
conductance is 21.0 mS (19.2 to 22.5 mS). The pair carries 1.33 mA a side. The Q-cell's N is
1.42 to 1.52 over the corners, and its trim span, 2.30 dB at tt, falls to 0.49 dB at ss_hot,
where the tank peaks at 1.887 GHz and a higher Q only narrows a peak that is already off 1.96
GHz. The crossings of the ranges (fast and hot at low supply, passives against transistors) are
recorded in `doc/crossings.md`, run on this core with no binding row missed. What is still open
is listed in `signoff/pending`.

## The drawn core

![pirqtank_core](doc/pirqtank_core.png)

The core without its coils is drawn in Magic by `layout/pirqtank_core.tcl`, which places the
kit's device generators and takes every size from the netlisted leaves. The pair sits on the
centre line with its inputs at the bottom and its outputs at the top. M1 and M2 are each split in
two units drawn A B B A about the centre, every cascode unit sits over its pair unit, and the
replica MR with its cascode MCR sits in the pair's rows beside an end dummy. MX1 and MX2 are
A B B A with end dummies, and their sources run up to two Metal3 lines of equal length, source_p
and source_n. RS1 and RS2 lie on their sides in the Q-cell's row, one on each side of it and
mirrored about the centre line, and both end on the tail line above. A tie ring strapped to vss in metal on both sides surrounds the pair,
the cascodes and the Q-cell. The RF pins are on TopMetal1 at the top and bottom edges, iref and
the code pins on Metal3 at an edge, and vdd and vss run as 5 um Metal4 straps with their pins at
the edge. Every stack that carries DC has a via array sized from the kit's current-density table
for the largest corner current with half again as margin. The bias and the DAC sit to the right,
well clear of CS2.

`signoff run signoff/pirqtank_core.toml` runs the kit's DRC and LVS on it. `layout/rules.py`
measures on the same GDS the two rules that the specification names (LU.b and the wide-line
spacing) and two of our own: the cuts in every DC pin stack against the current the pin carries,
and a metal path from every tie to vss. `make rules` prints the count of violations of each.

## The model and the noise calculation

`model/pirqtank.va` models the amplifier with its coils for OpenVAF: a parallel G, C and L on
each input, a tanh transconductance for the pair, a parallel R, L and C on each output with the
Q-cell's tanh negative conductance for the code on the pins, and an input-referred series voltage
and shunt current for the noise. The model bench (`meas/model.py`) fits it to the extracted core
at each corner, from the same decks that it then runs the model in. Code 0 gives the tank loss and
the pair's limit, code 4 everything else and the noise, and code 7 the Q-cell's growth. Code 1 is
held out of every part of the fit, and the model's gain is compared with the transistors there
(`gain_error_heldout_db`). The noise is one fitted source, so the model's noise figure repeats
the noise bench's. `doc/model.md` gives the equations and the fit.

The calc bench (`meas/calc.py`, with its SPICE reading in `meas/netlist.py`) finds the input
devices, the cascodes, the Q-cell and its degeneration resistors in the extracted netlist by their
nets, biases a copy of each device at the extracted circuit's node voltages, and computes two
matched noise factors term by term with gds and the pair's drain load kept in both: the
cross-coupled stage as built, and the plain common-gate stage re-matched in the same circuit with
its gates at AC ground. `share_ratio` is the ratio of their pair terms. The Q-cell enters through
its degeneration N = 1 + (gm + gmb + gds) Rs, printed as `qcell_n`: its conductance on the tank
is gm/N, its channel noise reaches the output as 1/N^2 of itself, and each resistor adds its own
term (`f_rs`). The same bench then simulates the plain stage on the extracted core (far ends of Cc
to vss, 25 pF on each gate, pair fingers added and the input shunt caps retuned until S11 is below
-30 dB) and takes the pair's part of each noise factor from the noise analysis's per-device
contributions, which gives `share_sim`.

| corner | A | Gin (mS) | pair | tank | Q-cell | RS | RB | source coils | F calculated | F from .noise | error | pair, plain stage | share_ratio | share_sim |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.881 | 21.0 | 0.383 | 0.388 | 0.041 | 0.036 | 0.003 | 0.035 | 1.885 | 1.996 | 5.6% | 0.677 | 0.567 | 0.541 |
| ss_hot | 0.898 | 19.2 | 0.539 | 0.533 | 0.041 | 0.040 | 0.002 | 0.044 | 2.198 | 2.363 | 7.0% | 0.854 | 0.632 | 0.582 |
| ff_cold | 0.874 | 22.5 | 0.276 | 0.284 | 0.041 | 0.031 | 0.004 | 0.027 | 1.663 | 1.747 | 4.8% | 0.529 | 0.522 | 0.492 |
| ss_cold | 0.896 | 21.0 | 0.285 | 0.302 | 0.035 | 0.031 | 0.002 | 0.027 | 1.682 | 1.773 | 5.1% | 0.511 | 0.558 | 0.520 |

The plain stage reached S11 of -44 to -53 dB in the bench's search. With gds left out, both
stages matched give (1 + chi)/(1 + A + chi) with chi = gmb/gm, printed as `share_ratio_no_gds`
(0.555 to 0.562). The shares move over the corners with the input match, which the bias holds
to within 9% of 21 mS. The calculation reads the plain stage's pair part 9 to 13% below the
simulation (0.677 against 0.743 at tt) and the cross-coupled one about 5% below, which is why
`share_agreement` reaches 8.6% at ss_hot. The cause of the plain stage's larger gap is not
known. Its operating point shifts when fingers are added on the same cascode, which the
calculation, scaling the pair at the built point, does not follow.

The Q-cell's two terms are low-frequency forms, and N in them (1.53 to 1.69) is larger than the
N that the ac bench reads at 1.96 GHz (1.42 to 1.52). On the schematic at tt the noise
analysis's per-device contributions gave 0.051 for MX1 and MX2 and 0.046 for RS1 and RS2,
against 0.039 and 0.036 calculated, so these terms account for about 0.02 of the calculation's
shortfall. The likely cause is that MX runs at about 0.4 of its transit frequency (gm/2 pi Cgg
near 5.2 GHz at tt), where its capacitances change the division that the low-frequency form
assumes.

## Building and checking

```
make            # netlists the leaves, draws the core, writes its picture, prints the typical ac, noise and tran figures
make test       # what CI runs: the Python tests, the rule script on the core, then signoff run on each configuration
make crossings  # each block's shortest bench at the crossings of the ranges, outside CI
make compression         # the input 1 dB compression point on the extracted core at every corner, outside CI
make integration         # S12, output impedance, mu, supply and standby currents, wake-up, DC levels, figures against code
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
an empty HOME it took 17 minutes on 8 cores (52 minutes of user CPU time) on 2026-12-24 (commit
2866048), both configurations ending in `SIGNOFF PASS`.

## Planted faults

Each fault is a slip a designer could make, kept as a patch in `tests/faults/` that the sign-off
applies to a copy of the project before it rebuilds and runs the row named below.

| patch | slip | caught by |
|---|---|---|
| `coupling_same_side.patch` | the coupling caps taken from the same-side input, in the schematic and the layout | `s11` |
| `trim_cap_ten_times.patch` | the tank trim caps drawn 152.5 um long where 15.25 um was meant | `model_gain_level`, the model's own gain |
| `degeneration_tenth.patch` | the Q-cell's degeneration resistors drawn 1.46 um a leg where 14.6 um was meant | `qcell_degeneration` |
| `pair_ties_left_out.patch` | the tie ring and tie rows around the input pair left out of the layout | `make rules` (LU.b) |
| `pin_stack_one_cut.patch` | the out_p pin stack drawn with one cut per via level | `make rules` (pin cuts) |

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
| `extras/` | the configuration of the compression runs, kept out of CI |
| `tests/` | tests of the measurement code, the model, the calculation, the rule script and the schematics, test cases and planted faults |
| `doc/` | the datasheet and its curves, the model's description and sweeps, the recorded figures, the integration figures, the design review, the design notes, the attempts, the crossings, and the layout and schematic pictures |

## Known misses

The plan's IIP3 budget for the degenerated Q-cell (-7 dBm at tt) is missed at -7.47 dBm, while
the specification's stretch row (-8 dBm) is met. Trials of the cell at a higher overdrive reached
-6.3 to -6.7 dBm on the schematic, but each compressed the DAC's steps by more than 10% of a step
at ss_hot, because the arms' drop adds to the tail's swing over the codes and the unit sinks sit
in soft saturation at 105 C (design notes, "DAC steps compressed by the arms' drop"). The trials
are recorded in `doc/attempts/iip3_stretch.md`.

The plan's noise-figure budget for the cascoded pair (2.5 dB at tt, 3.3 dB at ss_hot) is missed at
3.00 dB and 3.73 dB. The locked limit (5.0 dB) and the stretch row (3.5 dB at tt) are met. At the
match the coil's loss sets most of the rest, and a larger coil costs IIP3. The three attempts are
in `doc/attempts/nf_cascoded.md`. The degenerated Q-cell added 0.04 dB at tt, since its resistors
add their own noise while the device's falls.

As a two-port with 50 ohm differential ports the amplifier is not unconditionally stable above the
band: mu falls to 0.989 near 4.6 GHz at ff_cold and code 7 (`doc/integration.md`). The coil model
holds its series resistance at the 1.96 GHz value, so above the band the tank loses less than a
real coil would while the Q-cell's negative conductance stays. This is not yet repaired, and no
row holds it.

The model's IIP3 at code 7 is 1.13 dB below the transistors' at tt, because the law that carries
the Q-cell's limit from code 4 to the other codes is an undegenerated cell's (`doc/model.md`).
The datasheet takes the IIP3 against code from the transistors.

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
