# The behavioural model

`model/pirqtank.va` stands in for the amplifier with its four coils, between the bench's
balun and the mixer load. It is continuous-time Verilog-A for OpenVAF, and `make model`
compiles it to `build/pirqtank.osdi`. Its pins are the RF pins, the code pins, the tune pins, vdd and vss.

## Equations

Each side is a shunt element to its rail, and the pair and the Q-cell act on the differential
voltages.

| part | equation | parameters |
|---|---|---|
| input, each side to vss | i = gin v + cin dv/dt + (coil of lin) | gin, cin, lin |
| pair | i(out_n to out_p) = gm vp tanh((v(in_p, in_n) + vn) / vp) / 2 | gm, vp |
| tank, each side to vdd | i = ct dv/dt + (coil of lp in series with rs) | rp, cp, lp, fref |
| tank loss | rs = (2 pi fref lp)^2 / rp, the series form of rp at fref | |
| tune bank | ct = cp + sum over bits k of ctk (tk - dk), with dk the bits of tdefault | ct0 to ct3, tdefault |
| Q-cell | i(out_p to out_n) = -gx vx tanh(v(out_p, out_n) / vx) / 2 | gx4, nx, vx4 |
| code | gx = gx4 (code/4)^nx, vx = vx4 (code/4)^(1-nx) | |
| noise | vn, a series voltage of density sv; a shunt current of density si between the inputs | sv, si |

The code is read from the d2, d1 and d0 pins against half the supply, as the circuit reads it.
The Q-cell's conductance grows as code^nx, and its limit voltage as code^(1-nx). A cell in
strong inversion has nx near 0.5 and a limit that grows as the square root of its current; one
in weak inversion has nx near 1 and a fixed limit. Each tanh has a cubic term of 1/3 v^3/limit^2,
so the IIP3 of either part alone sits at an input swing of twice its limit.

The tank's loss is held in series with its coil, as the bench's coil holds its own, so the
tank's parallel loss falls as the frequency squared and the gain at the ends of the tune range
follows the transistors'. The tune code is read from the t3 to t0 pins against half the supply,
and each bit adds or takes away its own capacitance against the default code 7, at which cp is
fitted.

Each coil is written with its current on an internal node, and carries a DC resistance of
1 milliohm so that a loop through the balun's secondary stays solvable.

## The fit

The model bench (`python3 -m meas.model`) fits one parameter set at each corner, from the
extracted core in the same fixture. Each part of the fit reads named codes, and code 1 is read
by none of them:

| code | what the fit takes from it |
|---|---|
| 0 (Q-cell off) | the tank's loss rp, and the pair's limit vp |
| 4 | the input gin, cin and lin, the tank's cp and lp, gm, the Q-cell's conductance gx4 and limit vx4, and both noise sources |
| 7 | the Q-cell's growth nx against code, from the conductance it takes away |
| 1 | nothing; the model's gain is compared with the transistors' there |

Every part of the fit runs at the default tune code 7. `bench/model/tune.sp` then runs the
transistors at Q code 4 and every tune code, and each bit's capacitance ct0 to ct3 is the
difference between the capacitance a side, 1/((2 pi f)^2 lp), at the peak of the code with that
bit alone and at the peak of code 0. The same deck on the model gives the best code's gain at
the six band points (1.805, 1.88, 1.96, 2.11, 2.17 and 2.2 GHz), and `band_error_db` is the
largest difference from the transistors' there. It is recorded, not judged, since the model keeps
one loss for every code while the bank's switches add their own.

The steps are:

1. `bench/model/linear.sp` takes the gain, the input current and the output impedance at codes
   0, 4 and 7. `bench/model/load.sp` takes the mixer load's own admittance, which is removed
   from the output.
2. Each side's input and output admittance is fitted as a parallel G, C and L. G is taken at
   1.96 GHz, and C and L over 1.8 to 2.1 GHz (the input over the whole 1.5 to 2.4 GHz sweep).
   rp comes from code 0, gx4 and nx from the conductance that codes 4 and 7 take away, and gm
   from the gain at code 4 over 1.8 to 2.1 GHz.
3. `bench/noise.sp` runs at code 4 from 50 and 100 ohm. sv and si are solved so that the
   model's noise factor meets both, or 50 ohm alone with one source where the pair would need a
   negative density.
4. `bench/iip3.sp` runs at codes 0, 4 and 7 on the transistors. The IM3 products add as
   phasors at -40 dBm, and a tanh's products grow as 1/limit^2, so two model runs give each
   limit directly: at code 0 without a tanh and with the pair's at 0.3 V, then at code 4 with
   the pair's fitted limit, without and with the Q-cell's at 0.3 V. The mixer
   load has IM3 of its own, which the run without a tanh holds. Each limit is set so that the
   model's IM3 power meets the transistors', on the branch nearest the best phasor fit, and a
   tanh whose phase would need an expansion is left linear.
5. The model runs the same decks at codes 0, 4 and 7 and prints its gain, noise figure and IIP3
   beside the transistors'. At code 1 both run `bench/tran.sp` (a -40 dBm tone), and the bench
   prints `gain_error_heldout_db`, the only figure that compares the model with the transistors
   at a code the fit has not seen. It has no row. The fitted card is left in the run folder as
   `pirqtank_fit.spice`.

The gain and noise figures come before the limits, which they do not depend on. Where the
transistors' IM3 cannot be read, as in a circuit that has lost its gain, the model stays linear,
prints no IIP3 and prints `model_limits_fitted = 0`, which fails a row of its own.

## What the comparisons mean

The row on the model (`model_gain`) is the gain error at code 4, where gm and the tank are
fitted, so it shows how well the parallel G, C and L forms and the unilateral pair carry the
circuit's gain rather than a prediction. At codes 0 and 7 the tank's loss and the Q-cell's
conductance are fitted as well, so their gain errors show the same thing. The IIP3 differences
at codes 0 and 4 show the limit fit's tolerance. At code 7 the Q-cell's conductance is fitted
and its limit follows from the law vx4 (code/4)^(1-nx), so the IIP3 difference there checks
that law at the one code it was not fitted at. Code 1 is held out of every part of the fit,
so `gain_error_heldout_db` is the model's real gain prediction. The IIP3 against code in
`doc/model_sweeps.md` is the model's own, and the transistors' is not simulated at codes 1 to
6 in CI.

The noise is fitted, not predicted. The solution from 50 and 100 ohm needs a negative density
wherever the transistors' sources are correlated, and the fit then keeps one source that meets
50 ohm exactly (the bench prints `model_noise_sources`, 1 in that case). `model_nf_db` then
repeats the noise bench's figure at code 4 by construction, and because the noise is
input-referred it prints the same figure at codes 0 and 7. The row `model_nf_level` holds the
model's own noise figure to the specification's limit, which says only that the fitted model
carries the circuit's noise.

## What the model leaves out

The model is unilateral, so the input admittance does not follow the code as the circuit's does
(the pair's gds ties it to the load). Its noise is input-referred, so its noise figure is the
same at every code. The tank's loss is a constant conductance, met at 1.96 GHz, where the coils'
series loss falls with frequency.

At code 0 the transistors' IM3 is close to the mixer load's own, whose phase is not a tanh's, so
the pair's fitted limit is loosely set. On the cascoded core at tt
(`signoff sim signoff/pirqtank.toml model --corner tt --samples 0`, 2026-12-24, the two-tone
bench at its 5 ps step) no pair limit met the transistors' IM3 at code 0, and the closest one
(0.117 V) left the model's IIP3 there 1.83 dB below the transistors' (-5.62 against -3.79 dBm).
The Q-cell's limit fitted at code 4 then brought the model within 0.17 dB at code 4 and 0.25 dB
at code 7. The gain errors in the same run were 0.074, 0.016 and 0.046 dB at codes 0, 4 and 7,
and 0.029 dB at the held-out code 1. One noise source was fitted.

The Q-cell is degenerated in each arm, and its conductance keeps its own tanh, fitted at code 4
from the transistors' two-tone run. The law that carries its limit to the other codes assumes an
undegenerated cell, whose limit grows as the square root of its current. A degenerated cell
linearizes further as its current rises, because gm Rs rises with it, so the law reads low at
code 7. In the fit at tt on the degenerated core
(`signoff sim signoff/pirqtank.toml model --corner tt --samples 0`, 2026-12-24) the model's IIP3
was 0.08 dB from the transistors' at code 4 and 1.13 dB below it at code 7 (-7.33 against
-6.20 dBm), while the gain errors stayed at 0.05, 0.006 and 0.004 dB at codes 0, 4 and 7, and
0.048 dB at the held-out code 1. The model's IIP3 against code above code 4 is therefore
pessimistic, and the datasheet takes the IIP3 against code from the transistors.

Its tanh forms are fitted to the products at -40 dBm and saturate more gently than the
transistors, so the model's 1 dB compression point is its own. The transistors' is recorded in
[Recorded figures](figures.md).
