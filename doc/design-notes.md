# Design notes

Failures met while building the amplifier, each with its cause and fix.

## Coil model did not load
ngspice stopped on `Undefined parameter [pi]` in the coil's series resistor. numparam knows no `pi`
inside a subcircuit expression, so the coil writes 2 pi as a number.

## Tank resonated at 2.09 GHz
The first cut put the gain peak 6% high, so the gain at 1.96 GHz was 4 dB below the peak. The tank
had only the device, load and wire capacitance. Ct, two 380 fF cap_cmim across the outputs in
opposite orientation, moved the peak to 1.96 GHz.

## IIP3 of -12.6 dBm from the Q-cell
With MX at 8 um and 20 uA the Q-cell ran in weak inversion and its gate swing of about 80 mV
limited the IIP3 (-0.8 dBm with the Q-cell off). MX at 1 um by 0.5 um has more overdrive for the
same current and gives -4 dBm. The cancellation x is then near 0.1 at code 4, below the plan's 0.15
to 0.2, and the gain comes from the coil as the noise budget wants.

## The noise figure read 0.2 dB high
A port resistor given `temp=16.85` makes noise at 317 K in ngspice 45, because the simulator adds
tnom in Celsius to the instance temperature for noise. The resistor now takes a model with
`tnom=0`, which puts its noise at 290 K at every corner. The pad test keeps the plain form as an
expected failure, so a fixed ngspice shows up.

## gm read 3.7% low from a gate step
The bias bench's copy of the pair device has its source on the coil's 14.78 ohm, so a gate step also
moves the source and mixes in gmb and gds. The bench reads the model's gm of its own copy instead.

## Pair current 23 times the replica, not 20
At L = 0.13 um the drain voltage pulls the current up, and the pair's drains sit near vdd while the
replica's drain is at vb. The replica runs at 73 uA instead of 84 uA to put the pair at 13.3 mS.

## DAC steps shrink with the code
The tail voltage falls as the Q-cell current rises, and the uncascoded unit sinks have finite output
resistance, so the steps compress by 4 to 8%. The steps stay monotonic. A cascode does not fit
in the headroom, so the error is reported as the best-fit figure.

## DAC headroom tightest at ss_hot
At code 7 the tail is at 0.26 V at ss_hot against a unit saturation voltage of 0.23 V, a margin of
20 mV. The bias diode's overdrive grows at 105 C and MX needs 0.82 V of Vgs. The switches were
sized at two fingers a unit to keep their drop at 10 to 14 mV.

## A comparison in a control block wrote a file
`let rising = vecmin(steps) > 0` in a `.control` block redirected the output to a file named `0`.
Control expressions use `gt` and `ge`.

## The Q-cell trimmed 0.9 dB
With MX at 1 um by 0.5 um and 15 uA units the cancellation x was near 0.1 at code 4, and codes 0
to 7 moved the gain at tt by 0.9 dB. MX is now 3 um by 0.5 um in two fingers on 35 uA units, so x
is about 0.19 at code 4 and 0.25 at code 7. The span at tt is 2.47 dB on the schematic and
2.38 dB on the extracted core (`signoff sim signoff/pirqtank.toml ac --corner tt`, with and
without `--schematic`).

## DAC units near the edge of saturation
The 6 um by 2 um units ran at 0.15 V of overdrive and sat 20 mV above saturation at ss_hot and
code 7. The units are 30 um by 2 um in 5 um fingers, at 0.1 V of overdrive like the 20 um bias
diode, and the switches have four fingers a unit. The dac bench prints the least margin of a
unit's drain above its saturation voltage at code 7, 143 mV at ss_hot.

## Unit current above the mirror ratio
The units carry 35 uA, not the 30 uA of their width ratio to the bias diode. Their drains sit near
0.5 V against the diode's 0.31 V, and at L = 2 um that still moves the current by about 15%.
The figure is taken as simulated, and the comment beside the unit gives it.

## Switch fingers off the 10 nm grid
A 7.5 um switch in four fingers asks for 1.875 um fingers, which the kit's PCell cannot contact.
The switches are 8, 16 and 32 um, 2 um a finger.

## IIP3 against the trim range
Once the Q-cell trims 2.4 dB its third-order term dominates. At -40 and -45 dBm tones at tt on
the extracted core the IIP3 is -2.3 dBm at code 0, -9.3 dBm at code 4 and -9.4 dBm at code 7
(`signoff sim signoff/pirqtank.toml iip3 --corner tt --at code=0,4,7`), so the binding -12 dBm
holds and the -8 dBm stretch does not. The cell's IP3 grows with its overdrive at a fixed
cancellation, and the overdrive is paid for with the DAC's headroom. Five attempts on the
extracted core are recorded in `doc/attempts/iip3_stretch.md`. The one that meets the stretch
row leaves 7 mV of headroom and 0.1% of step error at ss_hot, so we keep the 3 um cell.

## IIP3 read at the wrong drive level
At -30 dBm tones the reworked circuit read -9.1 dBm, and a scratch run at 2 mV of EMF, which was
taken for -40 dBm, read 0 dBm. 2 mV from 50 ohm is -50 dBm, because the power goes with the
square of the amplitude, so the scratch figure was 10 dB high. The bench drives 6.32 mV
(-40 dBm) and 3.56 mV (-45 dBm).

## MIM caps clamped at 30 um
Magic's cap_cmim generator limits w and l to 30 um unless it is given a larger maximum, so the
45 um vb decoupling cap came out 30 um square and LVS reported the size. The layout script passes
`wmax` and `lmax` from the netlisted size.

## Two rsil snakes in one cell
The rsil generator draws its snake relative to the cursor box, so two meanders with the same
parameters put two offset copies into one shared cell. Each snake is now made at the origin and
moved into place. The generator also leaves a 0.05 um gap in the end poly of the last finger, at
its bottom for an even finger count and at its top for an odd one, and the script paints it.

## Gate pads under the Metal1 minimum area
With `viagate 0` the unused gate contact pads are smaller than the Metal1 minimum area. Every
pad row is covered by one Metal1 bar.

## Extracted peak 1.7% low
On the first extraction the gain at tt peaked at 1.927 GHz instead of 1.96 GHz, because the
routing adds capacitance to the outputs. Ct went from 15.9 um to 15.6 um square (365 fF), which
puts the extracted peak at 1.960 GHz and brings the span at tt back from 1.90 dB to 2.38 dB.

## Coupling gain lower after extraction
The gate buses and the TopMetal1 strips that join Cc and Cn add capacitance to the gate nodes,
so A fell from 0.96 on the schematic to 0.86 extracted. That is inside the 0.75 to 1.0 that the
match and the noise share need, and the worst S11 stays at -12.8 dB, so Cc was kept.

## Extracted rsil shorter than drawn
Magic extracts the 20-finger RB meander as l = 26.15 um with 19 bends against the schematic's
27.1 um, and RF as 34.25 um against 35 um. LVS does not compare resistor bodies, so both match,
and the extracted RB reads 7.25 kohm at tt against the schematic's 7.50 kohm, 3% lower
(DC runs of copies of both in the calc bench). The rows on the
extracted core carry that difference.

## A core configuration with only an area row
`signoff run signoff/pirqtank_core.toml` stopped with "no binding row is measured by a bench"
while the area was the only row of our own. The core's configuration now also runs a balance
bench on the extracted core in its fixture, whose common-mode output is 85 dB below the
differential output at tt.

## The model would not find its operating point
The first model in the bench's fixture stopped on a singular matrix at the balun's secondary. Its
input coils were pure inductors from each input to vss, so with the balun's secondary across the
inputs they formed a loop of inductors, which has no unique DC current. Every coil of the model
now carries a 1 milliohm DC resistance (`rdc`), far below its reactance at 1.96 GHz.

## The admittance fit found no inductor
The least-squares fit of C and 1/L returned 1/L near zero. Its two columns, omega and 1/omega,
are 20 decades apart, so the solver's cut-off treated the second as noise. The fit now works in
f/f0 and f0/f, and scales back.

## The input is no parallel LC near the tank's peak
Over 1.8 to 2.1 GHz the input susceptance jumps where the output tank resonates, because the
input conductance depends on the load through the pair's gds. A parallel LC fitted there came out
with a negative inductance. The input is fitted over the whole 1.5 to 2.4 GHz sweep, and the gain
at the pins does not depend on the input elements.

## Model gain 0.3 dB off from a mean conductance
The coils' series resistance makes the output conductance fall with frequency (2.25 mS at 1.8 GHz
to 1.62 mS at 2.1 GHz at ss_hot). Its mean over the band put the model's tank loss 3% high at
1.96 GHz. The fit takes each conductance at 1.96 GHz and fits only C and L over the band.

## Model noise figure 0.26 dB low at ss_hot
The transistors' noise at 50 and 100 ohm wanted a negative shunt density, because their series
and shunt noise are correlated and the model's two sources are not. The fit's fallback split the
error between both resistances. It now meets 50 ohm exactly with the one source that lands
closer at 100 ohm.

## A pure tanh read 0.15 dB of IM3 too little
The known-answer run of the model's pair (two 10 mV tones, IM3 of -67.96 dBc expected) read
-68.10 dBc with the benches' 10 ps step. The test deck uses a 2 ps step and reads within 0.01 dB.
The benches keep 10 ps, and the model's limits are fitted to the transistors through the same
deck and step.

## The limit search ran away at tt
The first fit searched the pair's limit by secant steps on the model's IIP3 at code 0. At tt
the step overflowed: the model's IIP3 fell from 0.86 to -0.17 dBm as the limit rose from 0.3 to
10 V, because the mixer load has IM3 of its own that the pair's tanh partly cancels. The IIP3 is
then no monotonic function of the limit. The fit now works on the IM3 phasors, which add: one run
without the tanh and one with it give the limit directly.

## The trim-cap fault crashed the model bench
With the trim caps ten times too large the gain at 1.96 GHz is -15.6 dB, and the model runs
without a tanh left their IM3 in the simulation's floor, so the bench stopped and the fault went
uncaught ("a crash is no catch"). The bench now prints the gain and noise figures before it fits
the limits, reads only phasors in the fitting runs, and where the transistors' products cannot be
read it keeps the model linear and prints `model_limits_fitted = 0`, which fails a row of its own.

## The pair's share read 0.69 in the circuit
Simulated on the extracted core, the pair's part of the noise factor over that of the plain stage
re-matched in the same circuit was 0.69 at tt, against 0.566 from the calculation. The pair's gds
worked into the tank (gds Z_L near 0.25), which the calculation left out. MC1 and MC2 now cascode
the pair, so gds Z_L is 0.05 to 0.08, and the calculation keeps gds and the drain's load in both
stages.

## Over-matched once cascoded
With the cascode and the first sizes (22 fingers, Cc of 30 um) the input conductance rose to
27 mS at tt and 30 mS at ff_cold, because the cascode removes the 1/(1 + gds Z_L) that had held it
down. The noise figure was 2.48 dB at tt, but the pair's share fell to 0.43 at tt and 0.39 at
ff_cold, outside 0.45 to 0.65, since an over-matched stage is no matched one. The pair went to 16
fingers of 2.1 um and Cc to 28.6 um, which gives 21 mS at tt.

## Replica current moved 10% with the supply
At ff_cold the replica carried 77 uA at 1.08 V and 86 uA at 1.32 V. MS's drain sits one PMOS Vsg
below vdd and followed it, and the 1 um PMOS mirror added to that. The input conductance then
spread from 19 to 24 mS over the corners, wider than the share window allows. MSC now cascodes
MS with its gate on vb, and the PMOS mirror is 2 um long, so the current moves 3% over the same
supply range.

## The replica cascode sits near triode
MCR's drain is vb, about 0.7 V, and its source follows the pair's drain, so MCR has only about
0.12 V across it. The replica's drain still lands within 45 mV of the pair's and its current
within 2% of a pair finger's (operating point at tt), so it was kept.

## vb line left RB1 open
After the pair shrank, LVS found RB1's vb end on a net of its own, because the Metal4 vb line
started at the tie ring's edge. The line now starts at RB1's end. Where it meets the bias strap
its end is widened, since the two landed 0.2 um apart and left a 0.1 um Metal4 notch.

## Model fit under the floor at ss_cold
At the two-tone bench's settled 5 ps step the lower IM3 product at ss_cold and code 0 lies under
the spectrum's floor beside the tones, so the model stayed linear there, and each corner's fit
took 10 to 12 minutes. The fit's own two-tone runs take a 10 ps step, transistors and model alike,
which reads at every corner. The tt fit took about 6 minutes in the CI run of commit 37fe469,
with other benches sharing the machine.

## The bias mirror would not start with MSC
With MSC's gate on vb the mirror had a second stable state at zero current: vb low turns MSC off,
so MS pulls nothing from the PMOS diode and vb stays low. The first sign-off run found the whole
amplifier dead after the supply ramp at every corner (0.16 mA drawn). MSU, a 1 um by 4 um NMOS
diode from pgate to MS's drain, now conducts while pgate sits near vdd and starts the loop. Once
the mirror runs it has 0.2 to 0.6 V of Vgs and carries a small part of MS's current, which MSC
still sets.

## DAC steps compressed by the arms' drop
The first degenerated cell took 52 uA units (nine fingers) and a 4.5 um MX with 0.7 kohm arms, for
N of 1.43 and -6.3 dBm on the schematic. At ss_hot the tail fell to 0.20 V at code 7 and the step
error reached 15.7%. The units are in soft saturation up to about 0.5 V of drain at 105 C: forced
tail sweeps of the DAC alone gave 4.8% more current from 0.3 to 0.5 V even at L = 6 um, so longer
units do not help. The arms' drop adds I Rs to the tail's swing over the codes. The DAC keeps its
35 uA units, and the cell takes a wider MX (7 um) with longer arms (0.85 kohm) for N of 1.5 at the
same current. The step error at ss_hot is 8.9% on the schematic.

## A wider MX lost IIP3 at the same N
At N near 1.53 on 35 uA units, MX of 7, 8 and 10 um read -7.4, -7.8 and -8.9 dBm (schematic, tt).
A wider device runs at a lower overdrive and a higher gm for the same current, so the cell cancels
more and its own cubic term is larger. The 7 um cell keeps 0.17 V of overdrive and the gain at
code 4 within 0.4 dB of the undegenerated cell.

## The model's Q-cell law reads low at code 7
The model carries the Q-cell's limit from code 4 to the other codes as an undegenerated cell's,
growing with the square root of its current. With the degenerated cell the transistors' IIP3
rises from -7.32 dBm at code 4 to -6.20 dBm at code 7 at tt, and the model reads -7.33 dBm at
code 7. The code-7 IIP3 is a comparison, not a row, so the law was kept and the model's notes
say where it falls short.

## The bank's range shrank on extraction
The first bank was sized on the schematic (4 nH, 4 um fingers, about 274 um of switch per pF of
MIM) and spanned 2.34 to 1.75 GHz at tt with the fixed MIM at 9 um. Extracted, it spanned only
2.10 to 1.74 GHz. The extraction puts the interleaved drain and source metal of each switch
between its two nodes, 143 fF on bit 3's 364 um switch, about 0.39 fF per um of width. With the
outputs swinging in opposition that coupling counts twice into the node's capacitance to the
virtual ground, so an off branch kept about as much capacitance as it switches. The branches were
scaled up by 1.35 with the switches, the fixed MIM went down to almost nothing, and a copy of the
schematic bank with 0.39 fF per um between the switch nodes was used to size it. The extracted
bank spans 2.298 to 1.727 GHz at tt.

## A leaf device took another's layout
The layout script names each drawn device after the leaf netlist's instance, and keeps sizes and
boxes by that name. The bank's first bias resistors RB0 to RB3 overwrote the pair's RB1 (the pair
was drawn with the bank's 60 um meander and the core grew 30 um), and the damping caps CD1 and
CD2 took the places of the cascode dummies CD1 and CD2, which shorted vcas to vss in LVS. The
bank's devices are now RTA, RTB, CTA, CTB and MW, the damping parts RDP, RDN, CDP and CDN.

## A deck parameter named after the leaf
The benches' tune code was first a parameter `tune`, and ngspice then read `tune` inside the
fixture's subcircuit as undefined (the leaf's subcircuit has that name). It is `tune_code`.

## Negative output resistance above the band
An S-parameter run with 50 ohm ports through ideal baluns found mu of 0.989 at 4.6 GHz at
ff_cold and Q code 7, and a negative output resistance above 6 GHz even at code 0. Two
conductances do not fall with frequency while the coil model's loss does: the Q-cell's (-0.33 mS
at ff_cold, code 7) and, at code 0, the cascodes'. The extraction puts 44 fF across each cascode
from its drain to the pair's drain node, and with that node capacitive the coupling and the
cascode's gm give a conductance of w^2 Cs (gds Ct - Cds gm) / (gm^2 + w^2 Ct^2), negative once
Cds/Ct exceeds gds/gm. Removing those two capacitors from the extracted netlist made the output
resistance positive everywhere, and 44 fF added to the schematic reproduced it. The same
coupling left the outputs' common mode near 6.9 GHz with a negative resistance at code 0: a
common-mode kick grew from 38 to 300 mV in 36 ns at ss_cold. A series RC of 300 ohm and 64 fF
from each output to vss, whose loss grows as f^2 up to 8.3 GHz, holds mu above 1 at every corner,
Q code and tune code, and damps the common mode. It costs about 0.9 dB at 1.96 GHz, won back
with MX of 8 um and the pair's larger current (Attempts, Noise figure with the tune bank).

## Wideband input capacitance and the pads
The first wideband cut used 40 um pair devices at the narrowband's current density. It matched
at every frequency, but S11 reached -8.5 dB at 6 GHz at tt with 150 fF on each input pin. Each
input carries about four times the pair's Cgs, because the coupling cap adds CC(1-A), which tends
to 2 Cgs as CC grows, on top of Cgs(1+A). A 20 um device at a higher current density cut that,
but the outputs then sat at 0.30 V at ss_hot with 420 ohm of rsil. The device settled at 27 um,
8 fingers, on the narrowband's bias and reference, with the load at 285 ohm and coupling caps of
1.63 pF. S11 with the pads is -10.9 dB at tt and -10.2 dB at ss_hot, the tightest row of the
variant that is met.

## rsil bias resistors load the gates
With 5 to 20 kohm of rsil from the level to the Q-cell's gates, the gate drive A_x read 0.64 at
2 GHz, against 0.83 expected from CX and Cgs. A meander that long (0.5 um wide, 24 segments of
60 um) carries 70 fF or so to the substrate, and at the pair's gates the 7.5 kohm bias resistors
do the same. Both are now long, narrow PMOS devices in triode with their gates on vss (MB1, MB2,
MG1, MG2). They give some Mohm with about 1 fF on the gate, carry no DC current, and the gain at
6 GHz rose by 1.4 dB at tt. The RC of the pair's gates is still only a few microseconds, well
inside the start-up row.

## Wideband noise at the low edge
With 200 ohm loads the noise figure was 4.6 dB at 0.8 GHz at tt against 4.0 dB, since the load's
term alone is about 200 ohm over RL. Per-device .noise at 0.8 GHz showed the loads at 0.74 of the
source's noise, the pair at 0.51, the Q-cell at 0.19 and the rsil gate resistors at 0.10. RL went
to 285 ohm, the gate resistors became the PMOS devices above, and the source chokes went from
22 to 40 nH, whose loss at 0.8 GHz is smaller beside the 50 ohm source. The figure is now 3.8 dB
at 0.8 GHz, the worst point of the band.

## The wideband Q-cell makes the IM3
The first cut's IIP3 was -13.3 dBm at 2 GHz and -10.2 dBm at 5 GHz against -6 dBm. At code 0
the two-tone products sat near the simulator's floor, so the undegenerated cell, in weak
inversion at 60 uA a side, made them. Its sources now reach the tail through 0.48 kohm each, and
a second instance of the DAC in parallel doubles its current so that it still trims 2.2 dB. The
IIP3 is -5.5 dBm at 2 GHz and -2.8 dBm at 5 GHz. The price is the tail's headroom at ss_hot,
where the DAC's sinks leave saturation at code 7 (Attempts, Wideband Q-cell).

## The wideband share and the pair's gds
The noise calculation agrees with .noise within 1.6% on the wideband core, but the pair's share
over the plain stage is 0.80 at tt, not the 0.56 that A alone gives. The pair's drain works into
the whole load without a cascode, and gds ZL of 0.17 divides the input conductance. The plain
stage must then be 2.5 times wider, with its gds growing as it does, so its own pair noise is
lower. At ss_hot the wider stage's current pulls it out of saturation through RL, and no width
matches it (Attempts, Wideband pair's noise share).

## Wideband start-up through the gate bias devices
With the pair's bias devices MB1 and MB2 at 5 um long, the wideband core took 4.4 to 8 us after
the supply ramp to settle, against 2 us. The bias voltage vb settled within 0.2 us, but the pair's
gates charged through some Mohm onto the 1.6 pF coupling caps. MB1 and MB2 are now 0.5 um long,
about 0.15 Mohm, and the core settles in 0.85 to 1.33 us. Their noise is still far below that of
the 7.5 kohm rsil they replaced.
