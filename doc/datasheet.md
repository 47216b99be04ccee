# pirqtank: 1.96 GHz differential low-noise amplifier on IHP SG13G2

pirqtank is a differential low-noise amplifier for the 1.96 GHz receive path of a cellular
transceiver, built from sg13_lv MOS, rsil and cap_cmim and running from 1.2 V. It takes a
50 ohm per side source through a balun and drives the gates of a mixer switching quad. The input
is a common-gate pair with capacitive cross-coupling, so the pair matches 50 ohm with about half
the gm of a plain common-gate stage and its share of the noise factor drops to about 0.57 of
that stage's. An LC tank gives the gain, and a cross-coupled NMOS cell, whose tail current a
3-bit DAC sets from static pins, trims its Q. A bias generator with a replica of the input device
holds the pair's gm, and with it the match, over temperature.

- Noise figure 2.56 dB at 1.96 GHz, 3.29 dB at worst over process, supply and temperature
- Voltage gain 22.6 dB, trimmed over 2.4 dB by a 3-bit code
- IIP3 of -9.3 dBm with two tones 20 MHz apart
- 4.6 mW from 1.2 V
- Core of 242 um by 95 um without its coils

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

The input pair (`xschem/cg_pair.sch`):

![cg_pair schematic](schematic_cg_pair.png)

Each gate is driven from the opposite input through Cc (700 fF) and neutralized from the
opposite output through Cn (22 fF, equal to Cgd), which makes the coupling gain A about 0.86
and independent of the gain. The other leaves are drawn in
[qcell](schematic_qcell.png), [dac](schematic_dac.png) and [bias](schematic_bias.png).

## Pins

| pin | type | function |
|---|---|---|
| vdd | supply | 1.2 V supply, and the return of the load coils |
| vss | ground | ground, and the return of the source coils |
| in_p, in_n | RF input | differential input, the pair's sources; each needs a 12 nH coil to vss |
| out_p, out_n | RF output | differential output, the pair's drains; each needs a 4 nH coil to vdd |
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
| voltage gain | differential output over differential input-pin voltage | 18.37 | 22.55 | 22.55 | dB | E |
| voltage gain, mismatch | 20 samples at tt | 22.09 | | 22.84 | dB | E |
| gain peak frequency | | 1.881 | 1.960 | 2.050 | GHz | E |
| noise figure | 50 ohm source at 290 K | 2.00 | 2.56 | 3.29 | dB | E |
| input reflection S11 | worst from 1.8 to 2.1 GHz | -18.1 | -14.7 | -12.8 | dB | E |
| S11, mismatch | 20 samples at tt | -16.0 | | -13.9 | dB | E |
| IIP3 | two tones of -40 dBm, 1.95 and 1.97 GHz, tt | | -9.27 | | dBm | E |
| IIP3 | the same, over the corners | -9.85 | | -1.13 | dBm | E |
| input 1 dB compression | one tone, available power | -17.8 | -17.1 | -8.3 | dBm | E |
| supply power | | 3.47 | 4.64 | 5.38 | mW | E |
| transient gain | a -40 dBm tone through the whole circuit | 17.93 | 22.44 | 22.44 | dB | E |
| coupling gain A | v(gate_p) over v(in_n) | 0.80 | 0.86 | 0.86 | | E |
| envelope halving after a kick | every code | 1.03 | | 1.63 | ns | E |
| envelope halving, mismatch | code 7, 20 samples at tt | 1.41 | | 1.42 | ns | E |
| start-up | after a 100 ns supply ramp, to 5% of the final current | 0.016 | 0.042 | 0.076 | us | E |
| pair gm against its typical value | | 1.4 | 4.0 | 16.1 | % | S |
| pair gm drift, -40 to 105 C | tt | | | 6.7 | % | S |
| bias generator current | | 0.092 | 0.103 | 0.112 | mA | S |
| pair's noise share over a plain common-gate stage | matched, calculated | 0.563 | 0.566 | 0.583 | | E |
| calculated noise factor against .noise | | 2.1 | 3.6 | 4.0 | % | E |
| model gain against the transistors | code 4 | 0.07 | 0.42 | 0.42 | dB | M |
| model gain against the transistors | codes 0 and 7 | 0.02 | | 0.53 | dB | M |
| model IIP3 against the transistors | code 7, predicted | -0.20 | -0.10 | 0.02 | dB | M |

Where a typical figure equals the min or max, tt is that extreme. The IIP3 is highest at ss_hot,
where the Q-cell's current and cancellation are lowest.
The 1 dB compression point is not part of the sign-off run. It comes from `make compression`
on the cascoded extracted core at the four corners (2026-12-24, recorded with its run in
[Recorded figures](figures.md)), with the gain defined as above and the level as the tone's
available power. The fitted model's own figure (`make model-sweeps`) is the model's and not the
circuit's, because its tanh forms are fitted at -40 dBm and saturate more gently than the
transistors.

## Trim codes

The code sets the Q-cell's tail current in units of about 35 uA, and the cell's negative
conductance cancels part of the tank's loss. Code 0 turns the cell off. Gain and IIP3 at tt,
the gain from the sign-off run and the IIP3 from the fitted model by `make model-sweeps`
([Sweeps on the model](model_sweeps.md)):

| code | tail current (uA, S) | gain (dB, E) | IIP3 (dBm, M, `make model-sweeps`) |
|---|---|---|---|
| 0 | 0.0 | 20.83 | -2.47 |
| 1 | 35.3 | 21.54 | -10.01 |
| 2 | 70.3 | 21.95 | -9.47 |
| 3 | 104.6 | 22.27 | -9.30 |
| 4 | 138.4 | 22.55 | -9.26 |
| 5 | 171.5 | 22.80 | -9.31 |
| 6 | 204.2 | 23.02 | -9.39 |
| 7 | 236.4 | 23.22 | -9.51 |

The gain span from code 0 to code 7 is 2.38 dB at tt (E), and the envelope after a kick halves
within 1.63 ns at every code and corner, so no code oscillates.

## Typical curves

Each curve is drawn by `doc/curves.py` (`make curves`) from the bench outputs of the sign-off run
named above, on the extracted core.

![gain and S11](curves/gain_s11.png)

![noise figure](curves/nf.png)

![gain against code](curves/gain_code.png)

![two-tone IM3](curves/im3.png)

## Layout

![pirqtank_core layout](pirqtank_core.png)

The core measures 242 um by 95 um (23024 um2) without its coils, and passes the kit's DRC and LVS
(`signoff run signoff/pirqtank_core.toml`). The pair sits on the centre line, M1 and M2
interleaved with a dummy at each end, and every cap is mirrored about that line, so the common
mode at the output stays 84 dB below the differential at worst (ss_cold).

## Model

`model/pirqtank.va` is a Verilog-A model of the amplifier with its coils, for OpenVAF. The model
bench fits it to the extracted core at each corner and runs it in the same benches. Codes 0, 4
and 7 are fitted, and code 1 is held out of every part of the fit. On the cascoded core at tt
(`signoff sim signoff/pirqtank.toml model --corner tt --samples 0`, 2026-12-24) its gain was
0.016 dB from the transistors' at code 4 and 0.029 dB at the held-out code 1. Its IIP3 was
0.17 dB below the transistors' at code 4, 0.25 dB below at code 7 and 1.83 dB below at code 0,
where the pair's limit cannot meet the transistors' IM3 phasors. Its noise is one fitted source,
so its noise figure repeats the noise bench's and is not a prediction. The equations, the fit and
what each comparison means are described in [The behavioural model](model.md), and the sweeps
against code in [Sweeps on the model](model_sweeps.md).

## Known limits

The IIP3 misses the -8 dBm stretch goal at tt (-9.27 dBm). More Q-cell current would raise it at
the cost of the DAC's headroom at ss_hot (design notes, "IIP3 against the trim range").
