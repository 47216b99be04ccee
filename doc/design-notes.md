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
