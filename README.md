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

## Results

From the sign-off run `signoff run signoff/pirqtank.toml` (signoff 1.6c) of 2026-12-24 on the
commit that carries this table. Every figure comes from the schematic, with estimated wire loads;
nothing is extracted from a layout yet, and no figure comes from the model. Code 4 unless stated.

| row | limit | worst | where | least to greatest |
|---|---|---|---|---|
| gain_typ, voltage gain at 1.96 GHz | at least 14 dB | 21.55 dB | tt | |
| gain | at least 10 dB | 17.78 dB | ss_hot | 17.78 to 21.55 dB |
| nf, noise figure at 1.96 GHz | at most 5.0 dB | 3.23 dB | ss_hot | 1.95 to 3.23 dB |
| nf_typ_stretch (stretch) | at most 3.5 dB | 2.51 dB | tt | |
| s11, worst from 1.8 to 2.1 GHz | at most -8 dB | -13.7 dB | ff_cold | -19.7 to -13.7 dB |
| iip3, two tones 20 MHz apart | at least -12 dBm | -3.65 dBm | tt | |
| iip3_stretch (stretch) | at least -8 dBm | -3.65 dBm | tt | |
| stability, envelope halving after a kick, codes 0 to 7 | at most 5 ns | 1.23 ns | ff_cold, code 7 | 1.05 to 1.23 ns |
| power at 1.2 V and 27 C | at most 10 mW | 4.28 mW | tt | |
| function_typ, transient gain | at least 14 dB | 21.48 dB | tt | |
| function, transient gain | at least 10 dB | 17.38 dB | ss_hot | 17.38 to 21.48 dB |
| startup, settling after a 100 ns supply ramp | at most 2 us | 0.061 us | ss_hot | |
| gain_mismatch, 20 samples | at least 14 dB | 21.32 dB | tt | 21.32 to 22.02 dB |
| s11_mismatch, 20 samples | at most -8 dB | -14.5 dB | tt | -16.4 to -14.5 dB |
| stability_mismatch, code 7, 20 samples | at most 5 ns | 1.17 ns | tt | |
| model_gain | at most 1 dB | not built | | |
| noise_share | 0.45 to 0.65 | not built | | |
| noise_calc | at most 10% | not built | | |

Our own rows on the blocks, from the same run:

| row | limit | worst | where |
|---|---|---|---|
| bias_gm_temp, pair gm against 27 C, -40 to 105 C at tt | at most 10% | 6.7% | tt, 105 C |
| bias_gm, pair gm against typical | at most 20% | 13.0% | ss_hot |
| bias_current | at most 0.4 mA | 0.103 mA | ff_cold |
| bias_start_forced, from forced-off gates | at most 2 us | 0.076 us | ss_hot |
| bias_start_slow, after a 1 ms ramp | at most 2 us | 0 us | every corner |
| kick_amplitude | at most 20 mV | 7.5 mV | ff_cold |
| dac_monotonic | 1 | 1 | every corner |
| dac_step, worst deviation from the best-fit line | at most 10% of a step | 8.5% | ss_hot |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C), ff_cold (1.32 V, -40 C) and ss_cold
(1.08 V, -40 C), with the rsil and MIM corners that go with them. What is still open is listed in
`signoff/pending`.

## Building and checking

```
make          # netlists the leaves and prints the typical ac, noise and tran figures
make test     # what CI runs: the Python tests, then signoff run on each configuration
```

Both need ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and a Python with the packages
in `requirements.txt` (`.ci/run` makes such an environment). The project needs the `signoff`
command, the sign-off tool of these machines, which runs the benches at each corner and holds every
figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list.

## Layout of the tree

| path | contents |
|---|---|
| `xschem/source/` | the four leaves as SPICE subcircuits, with the reason for each size |
| `xschem/*.sch` | the leaf schematics, typed out from the sources by `xschem/draw.py` |
| `netlist/` | the core, the top level with its coils, and the coil model |
| `bench/` | ngspice testbenches and their shared fixture |
| `meas/` | the measurement code that turns bench output into figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the schematics, test cases and planted faults |
| `doc/` | the design review and the design notes |

## Known misses

The noise-figure test on a hot pad keeps one case that fails as expected: a resistor given
`temp=16.85` makes its noise at 317 K in ngspice 45, not 290 K. The noise bench avoids this with a
resistor model of `tnom=0`.
