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
keeps the amplifier stable above the band. A wideband variant for 0.8 to 6 GHz, `pirqtank_wb`,
is built on the same technique with two leaves of its own and the narrowband's DAC and bias
(The wideband variant).

```
          vdd                                   vdd
           |                                     |
         [Ld] 4 nH, off-core                   [Ld]   load coils of Q at most 10 at 1.96 GHz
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
commit db5cd31. The runs of commits d9e496d, c52aa8c and bbc1809 on 2026-12-25 read the same on the rows compared (gain,
nf, iip3, power, stability, noise_share, noise_calc, model_gain, share_simulated,
share_agreement, band_gain_centre and mu_unconditional at their worst corners). Every locked row is simulated on the core extracted from its layout by Magic
(capacitance only, the coils and the bench fixture around it). Q code 4 and tune code 7 unless
stated. The model's rows compare the Verilog-A model, fitted at each corner, with the same
extracted core.

| row | limit | worst | where | least to greatest |
|---|---|---|---|---|
| gain_typ, voltage gain at 1.96 GHz | at least 14 dB | 21.94 dB | tt | |
| gain | at least 10 dB | 18.67 dB | ss_hot | 18.67 to 21.94 dB |
| nf, noise figure at 1.96 GHz | at most 5.0 dB | 3.62 dB | ss_hot | 2.32 to 3.62 dB |
| nf_typ_stretch (stretch) | at most 3.5 dB | 2.85 dB | tt | |
| s11, worst from 1.8 to 2.1 GHz | at most -8 dB | -18.9 dB | ff_cold | -24.4 to -18.9 dB |
| iip3, two tones of -40 dBm 20 MHz apart | at least -12 dBm | -7.33 dBm | tt | |
| iip3_stretch (stretch) | at least -8 dBm | -7.33 dBm | tt | |
| stability, envelope halving after a kick, codes 0 to 7 | at most 5 ns | 1.57 ns | ff_cold, code 7 | 0.96 to 1.57 ns |
| power at 1.2 V and 27 C | at most 10 mW | 4.06 mW | tt | |
| function_typ, transient gain | at least 14 dB | 21.88 dB | tt | |
| function, transient gain | at least 10 dB | 18.28 dB | ss_hot | 18.28 to 21.88 dB |
| startup, settling after a 100 ns supply ramp | at most 2 us | 0.243 us | ss_cold | 0.087 to 0.243 us |
| gain_mismatch, 20 samples | at least 14 dB | 21.50 dB | tt | 21.50 to 22.26 dB |
| s11_mismatch, 20 samples | at most -8 dB | -18.8 dB | tt | -22.5 to -18.8 dB |
| stability_mismatch, code 7, 20 samples | at most 5 ns | 1.30 ns | tt | 1.29 to 1.30 ns |
| model_gain, model against transistors | at most 1 dB | 0.88 dB | ff_cold | 0.04 to 0.88 dB |
| noise_share, pair's share over a plain common-gate stage, calculated | 0.45 to 0.65 | 0.476 | ff_cold | 0.476 to 0.549 |
| noise_calc, calculated noise factor against .noise | at most 10% | 8.4% | ss_hot | 4.2 to 8.4% |

Our own rows, from the same runs. The bias and DAC rows come from the benches of those two leaves,
which simulate their schematics.

| row | limit | worst | where | netlist |
|---|---|---|---|---|
| band_gain_typ, least gain at 1.805, 1.88, 1.96, 2.11, 2.17 and 2.2 GHz, best tune code each | at least 20 dB | 20.41 dB | tt | extracted |
| band_gain, the same | at least 16 dB | 18.78 dB | ss_hot | extracted, 18.78 to 21.63 dB |
| band_gain_centre, gain at 1.96 GHz with the best tune code | at least 20 dB | 20.02 dB | ss_hot | extracted, 20.02 to 23.31 dB |
| band_nf_typ, largest noise figure at the band points | at most 3.5 dB | 2.99 dB | tt | extracted |
| band_nf, the same | at most 5 dB | 3.77 dB | ss_hot | extracted, 2.44 to 3.77 dB |
| band_s11, worst S11 at the band points | at most -10 dB | -19.7 dB | ff_cold | extracted |
| tune_falls, the peak falls at every step of the tune code | 1 | 1 | every corner | extracted |
| tune_step, best code's gain below its own peak over the band | at most 1 dB | 0.59 dB | ff_cold | extracted |
| qcell_cancellation, x at Q code 7, largest over the tune codes | at most 0.55 | 0.416 | ff_cold | extracted |
| kick_tuned, halving at tune codes 0, 7 and 15, Q codes 0 and 7 | at most 3 ns | 1.76 ns | ff_cold, Q 7, tune 0 | extracted |
| mu_unconditional, least mu from 0.1 to 10 GHz, every tune and Q code | at least 1 | 1.0036 | ff_cold | extracted |
| nf_tuned_typ, noise figure at the default codes | at most 2.96 dB | 2.85 dB | tt | extracted |
| share_simulated, pair's part from .noise over the plain stage re-matched | 0.45 to 0.65 | 0.472 | ff_cold | extracted, 0.472 to 0.549 |
| share_agreement, calculated share against simulated | at most 10% | 2.6% | tt | extracted |
| cascode_pole, the pair's drain node | at least 12 GHz | 15.7 GHz | ss_hot | extracted |
| gain_span, gain at Q code 7 less code 0 | at least 2 dB | 2.20 dB | tt | extracted |
| qcell_degeneration, the Q-cell's N at 1.96 GHz | 1.4 to 1.6 | 1.475 | tt | extracted |
| kick_amplitude | at most 20 mV | 7.9 mV | ff_cold | extracted |
| bias_gm_temp, pair gm against its own 27 C run, -40 to 105 C at tt | at most 10% | 4.8% | tt, 105 C | schematic |
| bias_gm, pair gm against typical | at most 20% | 8.5% | ss_hot | schematic |
| bias_current | at most 0.4 mA | 0.120 mA | ff_cold | schematic |
| bias_start_forced, from forced-off gates | at most 2 us | 0.229 us | ss_cold | schematic |
| bias_start_slow, after a 1 ms ramp | at most 2 us | 0 us | every corner | schematic |
| dac_headroom, sink drain above saturation at code 7 | at least 50 mV | 183 mV | ss_hot | schematic |
| dac_monotonic | 1 | 1 | every corner | schematic |
| dac_step, worst deviation from the best-fit line | at most 10% of a step | 7.9% | ss_hot | schematic |
| model_gain_level, the model's own gain | at least 10 dB | 18.04 dB | ss_hot | model |
| model_nf_level, the model's own noise figure | at most 5 dB | 3.62 dB | ss_hot | model |
| model_limits_fitted, limits fitted from readable two-tone runs | 1 | 1 | every corner | model |
| core_area, drawn core without coils | at most 60000 um2 | 55126 um2 | | layout |
| core_balance, common mode over differential output | at most -40 dB | -62.4 dB | ss_hot | extracted |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C), ff_cold (1.32 V, -40 C) and ss_cold
(1.08 V, -40 C), with the rsil and MIM corners that go with them. At tt the extracted gain peaks
at 1.966 GHz at the default tune code. The tightest margins are the gain at 1.96 GHz at ss_hot
(0.02 dB over 20 dB), the least mu at ff_cold (0.0036 over 1), and the pair's noise share at
ff_cold (0.022 over 0.45), where the pair's current, raised for the noise figure, is furthest past
the match. The crossings of the ranges were recorded on the core before the tune bank
(`doc/crossings.md`) and have not been run again. What is still open is listed in
`signoff/pending`.

## The tuned tank

A 4-bit bank (leaf `tune`, pins t3 to t0, static like the Q code) switches binary-weighted pairs
of MIM capacitors across the outputs. Each branch is a MIM, an sg13_lv switch and a MIM in series
from out_p to out_n, so the switch sits at the virtual ground. Both switch nodes reach the
complement of the switch's gate through 20 kohm of rsil, so an off branch sits at vdd and its
switch stays off on large swings. A local inverter pair drives each gate. The branches were sized
from extracted ac runs: the interleaved drain and source metal of each switch adds about 0.39 fF
per um of width between its nodes, so an off branch keeps almost as much capacitance as it
switches, and the bank was made 1.35 times larger than the schematic suggested (design notes).
The extracted tank peaks from 2.297 GHz (code 0) to 1.726 GHz (code 15) at tt, and the default
code 7 puts it at 1.966 GHz. `bench/band.sp` runs every tune code and every corner, and
`signoff/pirqtank.toml` holds the band rows above.

| code | peak, tt (GHz) | gain at the peak, tt (dB) | NF at the peak, tt (dB) | peak, ss_hot (GHz) | gain at the peak, ss_hot (dB) | NF at the peak, ss_hot (dB) |
|---|---|---|---|---|---|---|
| 0 | 2.297 | 24.82 | 2.65 | 2.261 | 22.51 | 3.39 |
| 1 | 2.239 | 24.35 | 2.68 | 2.197 | 22.01 | 3.43 |
| 2 | 2.186 | 23.91 | 2.70 | 2.140 | 21.58 | 3.47 |
| 3 | 2.136 | 23.49 | 2.73 | 2.085 | 21.15 | 3.51 |
| 4 | 2.090 | 23.06 | 2.76 | 2.038 | 20.77 | 3.54 |
| 5 | 2.046 | 22.68 | 2.79 | 1.990 | 20.38 | 3.58 |
| 6 | 2.005 | 22.32 | 2.82 | 1.948 | 20.03 | 3.62 |
| 7 | 1.966 | 21.98 | 2.84 | 1.906 | 19.68 | 3.66 |
| 8 | 1.937 | 21.64 | 2.87 | 1.878 | 19.40 | 3.69 |
| 9 | 1.902 | 21.32 | 2.90 | 1.841 | 19.08 | 3.73 |
| 10 | 1.869 | 21.02 | 2.93 | 1.807 | 18.78 | 3.77 |
| 11 | 1.838 | 20.72 | 2.96 | 1.774 | 18.48 | 3.81 |
| 12 | 1.808 | 20.41 | 2.99 | 1.744 | 18.20 | 3.85 |
| 13 | 1.779 | 20.14 | 3.02 | 1.714 | 17.92 | 3.89 |
| 14 | 1.752 | 19.87 | 3.05 | 1.687 | 17.66 | 3.93 |
| 15 | 1.726 | 19.62 | 3.08 | 1.660 | 17.40 | 3.96 |

The load coil stays at 4 nH: a sweep of 4, 5, 6 and 8 nH at the shipped cancellation found that
only 4 nH keeps the IIP3 at -7.5 dBm (Attempts, Load coil sweep). The noise figure at tt (2.85 dB
with the 4 nH coil) was brought below the cascoded core's 2.96 dB with 24 nH source coils and a
pair current raised to 36 fingers of the replica mirror (Attempts, Noise figure with the tune
bank).

Above the band the output had a negative resistance: the Q-cell's conductance stays while the
coil model's loss falls, and at code 0 the 44 fF that the extraction puts across each cascode gives
a conductance that grows as f^2 and also drove the outputs' common mode near 6.9 GHz into
oscillation. A series RC of 300 ohm and 58 fF from each output to vss damps both, and mu is at
least 1.0036 from 0.1 to 10 GHz at every corner, tune code and Q code, with and without the mixer
load (`bench/stability.sp`). It costs about 0.8 dB at 1.96 GHz, won back with MX of 8 um and the
larger pair current.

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

The tune bank sits in a band along the top. Its eight MIMs lie in one row mirrored about the
centre line, so each branch's pair is centred on it and all four branches share one centroid,
and the two output risers pass up between them to the pins at the top edge. The switches sit
above the row on the centre line, one row a branch with its own body tie, and their nodes run on
Metal3 to the bias resistors on the right, whose pairs meet in the middle on their inverter's
output. The inverters sit by the code pins, and the tune pins leave the top edge beside d2 to d0.
The damping RCs sit above the Q-cell beside the output risers, mirrored, their caps' bottom
plates on the tie ring.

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

The calculation takes the pair's source as the node where the source, the source coil and the
pair meet. A noise current through the pair divides between the pair's own conductance and gs +
gps, gps being the source coil's parallel loss, so each term that reaches the output through the
pair is scaled by (gs + gps)^2 against 4kT0 gs, and the plain stage is re-matched with gs - gps of
its own conductance. The tank behind the cascode is taken at 1.96 GHz from an ac run that drives
the outputs (`tank_real_ohm`, `tank_imag_ohm`), so whatever hangs on them, the bank and the damping
RC included, is in the drain load. Before these two terms the calculation read the plain stage's
pair part 9 to 13% below .noise. A run with lossless source coils and nothing else changed took
that gap to 0.7% at tt, which showed the source coil as most of the cause, and the rest was the
tank read at its peak where 1.96 GHz lies on its skirt. The candidates that moved the plain
stage's pair part by less than 1% were the gate network (an ideal 1 uF on each gate, -0.25%), the
added fingers (each one's noise equals a drawn finger's), and the operating point's shift as
fingers are added (+0.7%).

| corner | noise_share (calculated) | share_sim | share_agreement | noise_calc |
|---|---|---|---|---|
| tt | 0.503 | 0.490 | 2.6% | 5.6% |
| ss_hot | 0.549 | 0.549 | 0.03% | 8.4% |
| ff_cold | 0.476 | 0.472 | 1.0% | 4.2% |
| ss_cold | 0.500 | 0.502 | 0.4% | 5.5% |

The calculated noise factor stays 4 to 8% below .noise. The Q-cell's terms are low-frequency forms
and account for about 0.02 of that, and the rest has not been traced.

## The wideband variant

`pirqtank_wb` covers 0.8 to 6 GHz on the same technique, as a second top in this tree with its
own configuration (`signoff/pirqtank_wb.toml`). The capacitively cross-coupled common-gate pair
matches 50 ohm over the whole band, because its input conductance is gm(1+A) wherever the
coupling caps are large against Cgs. An rsil load of 285 ohm per side with an off-core 6.5 nH
peaking coil gives the gain, and a degenerated cross-coupled NMOS cell across the outputs trims
it from the same 3-bit code. The cell's gates are driven from the opposite outputs through MIMs
and biased from the mean of two taps on the loads, so they sit about 0.3 V above the outputs and
the cell has no DC loop. Its tail is two instances of the narrowband's DAC in parallel, and the
narrowband's bias generator holds the pair's gm, its replica's cascode gate tied to vdd. The
bias resistors of the pair's and the cell's gates are long, narrow PMOS devices in triode, which
put about 1 fF on a gate where rsil of the same resistance put 25 to 70 fF. The variant is at
its first cut: its rows are on the schematic with an estimated 10 fF of wiring on each RF pin,
and it is not drawn yet.

```
            vdd                                vdd
             |                                  |
           [Lp] 6.5 nH, off-core              [Lp]
             |                                  |
           [RLT] --- tap_p      tap_n ------- [RLT]        rsil, 285 ohm a side in all
           [RLB]       \        /             [RLB]
             |          lev (taps' mean) --[MG]--> gx_p, gx_n   triode PMOS bias
 out_p <-----+------ MX1 drain   MX2 drain ------+-----> out_n   (mixer-quad gates)
             |       gate gx_p <-CX- out_n       |
             |       gate gx_n <-CX- out_p       |
             |       [RS1]   tail   [RS2] <---- dac + dac (d2 d1 d0)
         M1 drain                            M2 drain            wb_pair, no cascode
         M1 gate <--CC-- in_n      in_p --CC--> M2 gate
         M1 gate <--MB-- vb  <-- bias --> vb --MB--> M2 gate
         M1 source                           M2 source
             |                                  |
 in_p >------+                                  +------< in_n
             |                                  |
           [Ls] 40 nH, off-core               [Ls]
             |                                  |
            vss                                vss
```

| leaf | contents |
|---|---|
| `wb_pair` | M1, M2 (27 um, 8 fingers), coupling caps CC1, CC2 (1.63 pF), bias devices MB1, MB2, loads RLT and RLB with the tap between |
| `wb_qcell` | MX1, MX2 (16 um), degeneration RS1, RS2 (0.48 kohm), gate caps CX1, CX2 (216 fF), bias devices MG1, MG2, tap resistors RM1, RM2 |
| `dac`, `bias` | the narrowband's leaves, unchanged; the DAC twice |

The bench is the narrowband's (`wideband_fixture` in `bench/fixture.spice`): a lossless balun
from a 50 ohm port, the 20 uA reference, the code pins and the mixer quad's gates. The quad's
channels follow the outputs' level 0.6 V below it, since that level runs from 0.43 V at ss_hot to
1.01 V at ff_cold. The benches are in `bench/wb/`.

Results of `signoff run signoff/pirqtank_wb.toml` (signoff 1.6c) of 2026-12-25, made by
`.ci/run` in a fresh clone of commit bbc1809 (the runs of d9e496d and c52aa8c gave the same figures). Schematic transistors, Q code 4 unless stated.

| row | limit | tt | worst corner |
|---|---|---|---|
| gain_typ, gain, least voltage gain from 0.8 to 6 GHz | at least 14 dB at tt, 10 dB at every corner | 14.77 dB | 12.69 dB, ss_hot |
| nf_typ, nf, largest noise figure from 0.8 to 6 GHz | at most 4.0 dB at tt, 5.0 dB at every corner | 3.90 dB | 4.37 dB, ss_hot |
| s11, worst from 0.8 to 6 GHz | at most -10 dB | -15.8 dB | -13.4 dB, ss_hot |
| s11_pads, the same with 150 fF on each input pin | at most -10 dB | -10.9 dB | -10.2 dB, ss_hot |
| iip3_2g, two tones of -40 dBm 20 MHz apart at 2 GHz | at least -6 dBm at tt | -5.47 dBm | |
| iip3_5g, the same at 5 GHz | at least -6 dBm at tt | -2.79 dBm | |
| power at 1.2 V and 27 C | at most 10 mW | 3.50 mW | |
| tran_gain_2g, a -40 dBm tone at 2 GHz through the whole circuit | at least 14 dB at tt, 10 dB at every corner | 16.94 dB | 15.59 dB, ff_cold |
| tran_gain_5g, the same at 5 GHz | at least 14 dB at tt, 10 dB at every corner | 15.99 dB | 13.79 dB, ss_hot |
| gain_span, gain at 2 GHz at code 7 less code 0 | at least 2 dB at tt | 2.19 dB | |
| stability, halving after a kick, codes 0, 4 and 7 | at most 5 ns | 0.018 ns | 0.102 ns, ff_cold |
| latch, outputs forced 0.3 V apart and released, every code | at most 10 mV left | 1.38 mV | 1.68 mV, ff_cold |
| startup, settling after a 100 ns supply ramp | at most 2 us | 1.14 us | 1.33 us, ss_hot |
| noise_calc, calculated noise factor at 2 GHz against .noise | at most 10% | 1.6% | 1.6%, tt |
| tail_headroom, DAC sink above saturation at code 7 | at least 50 mV | 199 mV | -31.6 mV, ss_hot (missed) |
| noise_share, pair's share over a plain stage, calculated | 0.45 to 0.65 | 0.795 (missed) | 1.52, ss_hot (missed) |
| share_simulated, the same from .noise | 0.45 to 0.65 | 0.840 (missed) | no figure at ss_hot |
| share_agreement, calculated against simulated | at most 10% | 5.3% | 11.2%, ss_cold; none at ss_hot |

The configuration ends in `SIGNOFF OPEN`: the four missed rows are in `signoff/pending` with
three recorded attempts each, and so are the parts of the variant not yet built (mismatch, the
crossings, the drawn core, its model and its datasheet). The pair's share misses because the
pair has no cascode, so gds times the load (0.17 at tt) cuts the plain stage's match and its
noise with it (Attempts, Wideband pair's noise share). The tail's headroom misses at ss_hot
because the degeneration and the second DAC that the IIP3 and the trim need take it (Attempts,
Wideband Q-cell). At ss_hot the trim is then 1.1 dB. The tightest rows that are met are S11
with the pads at ss_hot (0.18 dB), the noise figure at tt (0.10 dB) and the trim at tt (0.19 dB).

## Building and checking

```
make            # netlists the leaves, draws the core, writes its picture, prints the typical ac, noise and tran
                # figures, then the wideband variant's typical ac and noise figures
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
its own. `signoff/pirqtank_wb.toml` holds the wideband variant's rows on its schematic. Both
narrowband configurations run with `--release`. The wideband one runs without it, since it has
rows in `signoff/pending`, and it must end in `SIGNOFF OPEN` or better.

`.ci/run` installs what is missing, then runs `make clean` and `make test`. On a clean clone with
an empty HOME it took 24 minutes on 8 cores (138 minutes of user CPU time) on 2026-12-25 (commit
bbc1809), the two narrowband configurations ending in `SIGNOFF PASS` and the wideband one in
`SIGNOFF OPEN`, with 477 tests passed and one expected failure. The narrowband's model bench takes
about 13 minutes a corner of it. The same tree's narrowband part took 108 minutes of user CPU
time on 2026-12-24 (commit db5cd31) on another machine of the same kind.

## Planted faults

Each fault is a slip a designer could make, kept as a patch in `tests/faults/` that the sign-off
applies to a copy of the project before it rebuilds and runs the row named below.

| patch | slip | caught by |
|---|---|---|
| `coupling_same_side.patch` | the coupling caps taken from the same-side input, in the schematic and the layout | `s11` |
| `tune_bit_quarter.patch` | the tune bank's bit-1 caps drawn 7.5 um long where 30 um was meant | `tune_falls` |
| `degeneration_tenth.patch` | the Q-cell's degeneration resistors drawn 1.36 um a leg where 13.6 um was meant | `qcell_degeneration` |
| `pair_ties_left_out.patch` | the tie ring and tie rows around the input pair left out of the layout | `make rules` (LU.b) |
| `pin_stack_one_cut.patch` | the out_p pin stack drawn with one cut per via level | `make rules` (pin cuts) |
| `wb_coupling_same_side.patch` | the wideband pair's coupling caps taken from the same-side input | `s11` of `pirqtank_wb` |

## Layout of the tree

| path | contents |
|---|---|
| `xschem/*.sch` | the seven leaf schematics, the narrowband's five and the wideband's `wb_pair` and `wb_qcell`, drawn in their topology with the reason for each size |
| `netlist/` | the cores, the top levels with their coils, and the coil model |
| `model/` | the Verilog-A model of the amplifier |
| `layout/` | the core's layout script, the rule script and the picture script |
| `bench/` | ngspice testbenches and their shared fixture; `bench/model/` holds the model fit's own decks and `bench/wb/` the wideband variant's |
| `meas/` | the measurement code that turns bench output into figures, the model fit and the noise calculation |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, kept out of CI |
| `extras/` | the configuration of the compression runs, kept out of CI |
| `tests/` | tests of the measurement code, the model, the calculation, the rule script and the schematics, test cases and planted faults |
| `doc/` | the datasheet and its curves, the model's description and sweeps, the recorded figures, the integration figures, the design review, the design notes, the attempts, the crossings, and the layout and schematic pictures |

## Known misses

The wideband variant's misses (the pair's noise share at every corner but ff_cold, and the DAC's
headroom at ss_hot) are described in its own section, The wideband variant.

The plan's IIP3 budget for the degenerated Q-cell (-7 dBm at tt) is missed at -7.33 dBm, while
the specification's stretch row (-8 dBm) is met. Trials of the cell at a higher overdrive reached
-6.3 to -6.7 dBm on the schematic, but each compressed the DAC's steps by more than 10% of a step
at ss_hot (design notes, "DAC steps compressed by the arms' drop", and Attempts, IIP3 stretch).

The plan's noise-figure budget for the cascoded pair (2.5 dB at tt, 3.3 dB at ss_hot) is missed at
2.85 dB and 3.62 dB. The locked limit (5.0 dB), the stretch row (3.5 dB at tt) and our own row on
the cascoded core's 2.96 dB are met.

The planted fault on the tank trim caps went with the caps: CT1 and CT2 are gone, since the
damping RC's capacitors now hold the tank's fixed capacitance, and the model's gain row has no
planted fault of its own. The bank's fault (`tune_bit_quarter.patch`) takes its place.

The model's IIP3 at code 7 is below the transistors' at tt, because the law that carries the
Q-cell's limit from code 4 to the other codes is an undegenerated cell's (`doc/model.md`). Its
gain at the band points with the best tune code is up to 0.66 dB from the transistors' at tt
(`band_error_db`), because it keeps one tank loss for every tune code. Neither is a row. The model
bench leaves out the model's own IIP3 comparison at a code where the fitted model's IM3 falls into
the two-tone floor, which happened at code 0 at tt.

The pages made outside CI (`doc/integration.md`, `doc/figures.md`, `doc/crossings.md`,
`doc/model_sweeps.md`) and the datasheet's trim-code and integration tables were made on the core
before the tune bank and have not been run again, so each names the commit it came from. The
stability above the band that they report as missed is repaired on this core and held by
`mu_unconditional`.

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
