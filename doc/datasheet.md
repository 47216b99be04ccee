# pirqtank: 1.96 GHz differential low-noise amplifier on IHP SG13G2

pirqtank is a differential low-noise amplifier for the 1.96 GHz receive path of a cellular
transceiver, built from sg13_lv MOS, rsil and cap_cmim and running from 1.2 V. It takes a
50 ohm per side source through a balun and drives the gates of a mixer switching quad. The input
is a common-gate pair with capacitive cross-coupling, so the pair matches 50 ohm with about half
the gm of a plain common-gate stage and its share of the noise factor drops to about 0.57 of
that stage's. A cascode keeps the pair's drain off the tank. An LC tank gives the gain, and a
cross-coupled NMOS cell, whose tail current a 3-bit DAC sets from static pins, trims its Q. A
bias generator with a cascoded replica of the input device holds the pair's gm, and with it the
match, over temperature and supply.

- Noise figure 2.96 dB at 1.96 GHz, 3.68 dB at worst over process, supply and temperature
- Voltage gain 22.7 dB, trimmed over 3.0 dB by a 3-bit code
- S11 below -19.8 dB from 1.8 to 2.1 GHz at every corner
- IIP3 of -9.85 dBm with two tones 20 MHz apart
- 3.5 mW from 1.2 V
- Core of 285 um by 123 um without its coils

## Block diagram

```
          vdd                                   vdd
           |                                     |
         [Ld] 4 nH, off-core                   [Ld]
           |                                     |
 out_p <---+------ MX1 drain     MX2 drain ------+---> out_n     (mixer-quad gates)
           |        gate = out_n  gate = out_p   |
           |              sources = tail <------ dac (d2 d1 d0, vbn)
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
         [Ls] 12 nH, off-core                  [Ls]
           |                                     |
          vss                                   vss
```

The input pair (`xschem/cg_pair.sch`):

![cg_pair schematic](schematic_cg_pair.png)

Each gate is driven from the opposite input through Cc (1.2 pF), which makes the coupling gain
A about 0.88. The cascodes MC1 and MC2, four times the pair's width, hold the pair's drain at low
impedance, so neither A nor the input match depends on the tank or the code. Their gates sit on
vcas, fed from vdd through 200 ohm and held at AC ground by 2.2 pF. The other leaves are drawn in
[qcell](schematic_qcell.png), [dac](schematic_dac.png) and [bias](schematic_bias.png).

## Pins

| pin | type | function |
|---|---|---|
| vdd | supply | 1.2 V supply, and the return of the load coils |
| vss | ground | ground, and the return of the source coils |
| in_p, in_n | RF input | differential input, the pair's sources; each needs a 12 nH coil to vss |
| out_p, out_n | RF output | differential output, the cascodes' drains; each needs a 4 nH coil to vdd |
| iref | bias input | sinks the 20 uA reference current |
| d2, d1, d0 | static logic input | Q-cell trim code, d2 the MSB; 0 V or vdd |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 105 | C |
| reference current into iref | | 20 | | uA |
| source impedance, each input (through a balun) | | 50 | | ohm |
| load coils Ld, vdd to each output, Q = 10 at 1.96 GHz | | 4 | | nH |
| source coils Ls, each input to vss, Q = 10 at 1.96 GHz | | 12 | | nH |
| load | | | | the gates of a mixer quad, two sg13_lv_nmos of 16 um by 0.13 um on each output |

## Electrical characteristics

At 1.96 GHz and code 4 unless noted. Typical is tt at 1.2 V and 27 C. Min and max are taken
over the four corners: tt, ss_hot (1.08 V, 105 C), ff_cold (1.32 V, -40 C) and ss_cold
(1.08 V, -40 C), each with its rsil and MIM corner. The source column says what was simulated:
E is the core extracted from its layout by Magic (capacitance only) with the coils and fixture
around it, S is the leaf schematics, M is the fitted Verilog-A model. Every figure comes from the
sign-off run `signoff run signoff/pirqtank.toml` (signoff 1.6c) of 2026-12-24 on the commit that
carries this page, and the mismatch lines from its 20 fixed-seed samples at tt.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| voltage gain | differential output over differential input-pin voltage | 17.97 | 22.66 | 22.66 | dB | E |
| voltage gain, mismatch | 20 samples at tt | 22.19 | | 23.26 | dB | E |
| gain peak frequency | | 1.885 | 1.961 | 2.047 | GHz | E |
| noise figure | 50 ohm source at 290 K | 2.38 | 2.96 | 3.68 | dB | E |
| input reflection S11 | worst from 1.8 to 2.1 GHz | -27.2 | -22.6 | -19.8 | dB | E |
| S11, mismatch | 20 samples at tt | -24.8 | | -19.8 | dB | E |
| input conductance | calculated at the operating point | 19.1 | 21.0 | 22.5 | mS | E |
| IIP3 | two tones of -40 dBm, 1.95 and 1.97 GHz, tt | | -9.85 | | dBm | E |
| input 1 dB compression | one tone, available power | -16.4 | -16.4 | -7.7 | dBm | E |
| supply power | | 2.87 | 3.51 | 3.85 | mW | E |
| transient gain | a -40 dBm tone through the whole circuit | 17.43 | 22.51 | 22.51 | dB | E |
| coupling gain A | v(gate_p) over v(in_n) | 0.874 | 0.880 | 0.898 | | E |
| cascode node pole | drain swing over the pair's vgs, 3 dB below 1 GHz | 13.8 | 14.4 | 15.0 | GHz | E |
| envelope halving after a kick | every code | 1.14 | | 1.95 | ns | E |
| envelope halving, mismatch | code 7, 20 samples at tt | 1.62 | | 1.64 | ns | E |
| start-up | after a 100 ns supply ramp, to 5% of the final current | 0.087 | 0.147 | 0.254 | us | E |
| pair gm against its typical value | | | 0 | 9.3 | % | S |
| pair gm drift against 27 C, -40 to 105 C | tt | | | 5.8 | % | S |
| bias generator current | | 0.096 | 0.103 | 0.105 | mA | S |
| pair's noise share over a plain common-gate stage | matched, calculated | 0.522 | 0.568 | 0.633 | | E |
| pair's noise share over a plain common-gate stage | from .noise, plain stage re-matched | 0.492 | 0.541 | 0.582 | | E |
| calculated noise factor against .noise | | 4.2 | 4.7 | 5.8 | % | E |
| model gain against the transistors | code 4 | 0.001 | 0.001 | 0.34 | dB | M |
| model gain against the transistors | code 1, held out of the fit | | 0.028 | 0.40 | dB | M |
| model IIP3 against the transistors | code 7 | -0.27 | -0.23 | -0.07 | dB | M |

Where a typical figure equals the min or max, tt is that extreme. The gain and the noise figure
are worst at ss_hot, where the tank peaks 4% low and the devices are slowest.
The 1 dB compression point is not part of the sign-off run. It comes from `make compression`
on the extracted core at the four corners (recorded with its run in
[Recorded figures](figures.md)), with the gain defined as above and the level as the tone's
available power. The fitted model's own figure (`make model-sweeps`) is the model's and not the
circuit's, because its tanh forms are fitted at -40 dBm and not up to compression.

## Trim codes

The code sets the Q-cell's tail current in units of about 35 uA, and the cell's negative
conductance cancels part of the tank's loss. Code 0 turns the cell off. Gain and IIP3 at tt,
the gain from the sign-off run and the IIP3 from the fitted model by `make model-sweeps`
([Sweeps on the model](model_sweeps.md)):

| code | tail current (uA, S) | gain (dB, E) | IIP3 (dBm, M, `make model-sweeps`) |
|---|---|---|---|
| 0 | 0.0 | 20.48 | -4.62 |
| 1 | 35.3 | 21.38 | -10.36 |
| 2 | 70.3 | 21.89 | -9.98 |
| 3 | 104.6 | 22.31 | -9.89 |
| 4 | 138.4 | 22.66 | -9.91 |
| 5 | 171.5 | 22.98 | -9.99 |
| 6 | 204.2 | 23.27 | -10.10 |
| 7 | 236.4 | 23.53 | -10.24 |

The gain span from code 0 to code 7 is 3.04 dB at tt (E), and the envelope after a kick halves
within 1.95 ns at every code and corner, so no code oscillates.

## Typical curves

Each curve is drawn by `doc/curves.py` (`make curves`) from the bench outputs of the sign-off run
named above, on the extracted core.

![gain and S11](curves/gain_s11.png)

![noise figure](curves/nf.png)

![gain against code](curves/gain_code.png)

![two-tone IM3](curves/im3.png)

## Layout

![pirqtank_core layout](pirqtank_core.png)

The core measures 285 um by 123 um (35059 um2) without its coils, and passes the kit's DRC
and LVS (`signoff run signoff/pirqtank_core.toml`). The pair and its cascodes sit on the centre
line in units drawn A B B A, the replica and its cascode sit in the same rows beside the end
dummies, and every cap is mirrored about that line, so the common mode at the output stays
80 dB below the differential at worst (ss_hot). A tie ring strapped to vss
surrounds the pair, the cascodes and the Q-cell, the RF pins sit on TopMetal1 at the top and
bottom edges, and every stack that carries DC has enough cuts for the kit's current-density
limits.

## Model

`model/pirqtank.va` is a Verilog-A model of the amplifier with its coils, for OpenVAF. The model
bench fits it to the extracted core at each corner and runs it in the same benches. Codes 0, 4
and 7 are fitted, and code 1 is held out of every part of the fit. In the sign-off run its gain
was within 0.34 dB of the transistors' at code 4 and within 0.40 dB at the held-out code 1, and
its IIP3 within 0.27 dB at code 7. At code 0 its IIP3 is up to 1.9 dB below the transistors'
(tt), where the pair's limit cannot meet the transistors' IM3 phasors. Its noise is one fitted
source, so its noise figure repeats the noise bench's and is not a prediction. The equations, the
fit and what each comparison means are described in [The behavioural model](model.md), and the
sweeps against code in [Sweeps on the model](model_sweeps.md).

## Known limits

The IIP3 misses the -8 dBm stretch goal at tt (-9.85 dBm). More Q-cell current would raise it at
the cost of the DAC's headroom at ss_hot (design notes, "IIP3 against the trim range"). The noise
figure meets the 5.0 dB limit and the 3.5 dB stretch goal but misses the design's own budget of
2.5 dB at tt and 3.3 dB at ss_hot (noise-figure attempts of the cascoded pair).
