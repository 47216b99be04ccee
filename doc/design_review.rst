Design review
=============

The plan was reviewed before any circuit existed, by hand analysis against the specification and
the kit's model files. Each finding below is a case that broke the plan, with what changed and
which bench or row now covers it. The figures in the failing cases are the review's estimates,
not simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Sizing A as Cc/(Cc+Cgs) ignores that Cgs ends on the device's own source, which moves the
       other way, and that Cgd ends on a drain swinging at the stage gain. At Cc = 4 Cgs this gives
       A of 0.13 to 0.5, a share ratio of 0.67 to 0.86 and a gain near 14 dB.
     - high
     - A is the full capacitive divider. Cn equal to Cgd from the opposite output cancels the
       drain term, and Cc is about 25 times Cgs. A is read from the working circuit by .ac.
     - the ac bench writes the coupling gain; ``noise_share`` at every corner
   * - DR2
     - The noise budget left out the coil's own loss noise, which the Q-cell does not cancel.
       With a 2.5 nH load the tank term is 0.65 and the noise figure reaches 5.1 to 5.7 dB at
       ss_hot.
     - high
     - A 4 nH load coil, gain taken mostly from the coil, and a small cancellation from the Q-cell.
     - ``nf`` at every corner
   * - DR3
     - A calculation from gm, gmb, A and gamma/alpha alone counts only the pair, and lands about
       40% from .noise.
     - high
     - The calculation takes every term (tank, Q-cell, RB, source coils) from simulated values.
       The share ratio stays the pair's alone.
     - ``noise_calc`` at every corner; the calc bench prints each term
   * - DR4
     - The plan's tank values did not resonate, and with MIM at most of the tank the cap corners
       move the resonance by about -4.4% and +5%, costing about 3 dB at ss_hot.
     - medium
     - 4 nH with about 1.65 pF a side, trimmed by Ct. The corner gain budget carries the detuning
       and the model will fit the resonance at each corner.
     - ``gain`` at every corner, the ac bench's peak frequency; ``model_gain`` later
   * - DR5
     - RB at ten times the gate reactance adds 0.2 to 0.35 to the noise factor.
     - medium
     - RB is 7.5 kohm of rsil, over 50 times the gate reactance, its end capacitance counted in A.
     - ``nf``
   * - DR6
     - The kick rule allows a cancellation of about 0.78, not 0.85. At ff_cold, code 7 and x = 0.8
       the envelope halves in 5.4 ns.
     - medium
     - The Q-cell is kept small. Its cancellation is near 0.1 at code 4, well below the edge.
     - ``stability`` at every code and corner, ``stability_mismatch`` at code 7
   * - DR7
     - A constant-gm core on rsil drifts like a constant current, because rsil has a TC1 of
       +3100 ppm/K, and the rsil corners add 14%. At ss_hot the input conductance drops near
       14 mS.
     - medium
     - The replica is fed from the flat reference through mirrors. In this kit the pair's gm
       then moves by +2.8% and -6.7% from -40 to 105 C, less than any rsil-based core gives.
     - ``bias_gm_temp`` and ``bias_gm``, ``gain`` and ``s11`` at every corner
   * - DR8
     - The Q-cell gates sit near vdd, so the tail has one Vgs less than vdd. At ss_cold, 1.08 V
       and code 7 the tail was near 0.14 V and codes 5 to 7 gave the same current.
     - medium
     - Small Q-cell currents (15 uA a unit), long uncascoded unit sinks and 4:2:1 scaled switches
       with a drop of 10 to 14 mV.
     - ``dac_monotonic`` and ``dac_step`` at every corner
   * - DR9
     - ngspice gives the port resistor its noise at the corner temperature, so a true 5.3 dB
       reads 4.5 dB at ss_hot.
     - medium
     - The port resistor is held at 290 K and the figure divides by 4 k 290 K R.
     - noise bench, and the known-answer test on a matched pad at 105 C
   * - DR10
     - The input conductance carries the output conductance term, which moves with the tank
       impedance and the code, 13 to 25% below the plain relation.
     - medium
     - gm sized in the working circuit, and S11 written at codes 0 and 7 as well.
     - ``s11``, ``s11_mismatch``, the ac bench at codes 0 and 7
   * - DR11
     - A large Cc needs 40 to 65 nH of source coil, whose DC drop eats the replica's headroom.
     - medium
     - 12 nH source coils with 330 fF shunt caps, about 25 mV of DC drop.
     - ``startup`` and ``function`` at ss_cold

A second reading of the plan added three cases.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR12
     - The core is the drawn block, but the only configuration lists the leaves and judges
       schematics. After layout the gain, nf, s11 and stability rows would still run without the
       core's extraction, and 80 fF of routing on each output would detune the tank by about 2.7%.
     - high
     - The core becomes the listed leaf once drawn, with a configuration of kind analog of its own
       whose benches load the extracted core and run gain, nf, s11 and stability.
     - ``signoff/pirqtank.toml`` lists the drawn core with its layout, so every locked row runs
       on the extracted core, and ``signoff/pirqtank_core.toml`` holds DRC, LVS and the core's
       own rows
   * - DR13
     - A large kick drives the Q-cell into limiting, so a tank that would ring for 10 ns can still
       pass the halving row, and a sustained oscillation smaller than half the kick passes too.
     - medium
     - The kick is 80 uA for 100 ps, about 10 mV across the tank. The fit needs three halvings and a
       falling last third of the record, or no figure is printed.
     - ``stability``, ``kick_amplitude`` and the envelope tests
   * - DR14
     - A 100 ns supply ramp can start a self-biased core through its mirror capacitance even when
       the start-up branch is dead.
     - medium
     - The bias has no self-biased loop, so it has no zero-current state. Rows still start it from
       forced-off gates with the supply steady and under a 1 ms ramp.
     - ``bias_start_forced`` and ``bias_start_slow`` at every corner

The review of the first circuit and of the revised plan found ten more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR15
     - Tones of -30 dBm are already past the weakly nonlinear range, where IM3 grows 2.55 dB per
       dB, so the first circuit's -3.65 dBm was about 1 dB optimistic.
     - medium
     - Tones of -40 dBm and a second run 5 dB lower. No figure is printed unless the IM3 slope
       is 3 dB per dB within 0.2.
     - ``iip3``, ``iip3_stretch``, and the slope tests on a cubic with a fifth-order term
   * - DR16
     - MX was shrunk for IIP3 until the Q-cell trimmed almost nothing, 0.9 dB from code 0 to 7
       at tt.
     - medium
     - MX is 3 um by 0.5 um at 70 uA a side, so x is about 0.19 at code 4 and 0.25 at code 7,
       without degeneration.
     - ``gain_span`` at tt, ``stability`` at every code and corner, ``iip3``
   * - DR17
     - The DAC units sat 20 mV above saturation at ss_hot and code 7, and the steps compressed
       by 8.5%.
     - medium
     - Units and bias diode at 0.1 V of overdrive, switches at four fingers a unit.
     - ``dac_headroom`` at every corner, ``dac_step``
   * - DR18
     - ``make`` stopped in a fresh clone because only CI made the Python environment.
     - medium
     - The Makefile makes the environment, and CI installs the venv module where it is missing.
     - ``make`` and ``.ci/run`` in fresh clones
   * - DR19
     - The leaf schematics are typed-out grids of symbols, so the topology cannot be read.
     - medium
     - The four leaves are drawn in xschem in their topology, with each device's reason beside
       it, and netlisted by xschem. The writer and the SPICE copies are gone.
     - LVS of the core against the netlisted leaves; ``tests/test_schematics.py``
   * - DR20
     - Once rows run on the extracted core, a fault that patches only a schematic is not
       simulated, because the layout keeps the old circuit.
     - high
     - The layout script reads every size from the netlisted leaves, and a fault's build remakes
       the layout. A fault that changes a connection patches the script as well.
     - the faults check of ``signoff/pirqtank.toml``
   * - DR21
     - A calculation that reads a device by its instance name breaks on the extracted core,
       whose devices are renumbered and split.
     - high
     - The calc bench finds each device's fingers in the extracted netlist by their nets, sums
       them into one copy, and biases that copy at the extracted circuit's node voltages. It
       fails when a device is missing. The model bench reads no device at all.
     - ``noise_share``, ``noise_calc``; the finger-split, missing-device and garbled-netlist
       cases of ``tests/test_calc.py``
   * - DR22
     - The first revised Q-cell band could not give a 2 dB span at tt.
     - medium
     - The band of DR16, with no floor at ff_cold.
     - ``gain_span``, ``stability``
   * - DR23
     - A model whose only cubic term is at the input gives the same IIP3 at every code.
     - medium
     - The Q-cell's conductance has its own tanh limit. The pair's limit is fitted at code 0 and
       the cell's at code 4, and code 7 is a prediction.
     - the model bench's IIP3 figures at codes 0, 4 and 7; ``doc/model_sweeps.md``
   * - DR24
     - Benches probed inner nets by their hierarchical names, which a layout fault does not keep.
     - medium
     - gate_p and gate_n are core nets, and gate_p, gate_n, tail, vb and vbn are labelled on
       metal in the core's top cell.
     - the ac bench on the extracted core

Review of the drawn core
------------------------

The drawn core was reviewed as layout, extracted netlist and figures. The findings below changed
the circuit (a cascode on the input pair), the drawing and four figures. DR37 to DR39 belong to the
receive-band mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR25
     - The pair's drain conductance worked into the tank, so the plain stage needed 2.36 times the
       width to match and the simulated share read 0.69 at tt. The calculation left gds and the
       load out and printed 0.566.
     - high
     - MC1 and MC2 cascode the pair. The calculation keeps gds and the drain's load in both matched
       noise factors, and the calc bench simulates the plain stage re-matched on the extracted
       core.
     - ``noise_share``, ``share_simulated`` and ``share_agreement`` at every corner; the gds cases
       of ``tests/test_calc.py``
   * - DR26
     - The four RF pin stacks had one cut per via level for about 1.8 mA.
     - high
     - Via arrays sized from the kit's current-density table for the largest corner current with
       half again as margin.
     - ``pin_cuts`` in ``make rules``; the planted ``pin_stack_one_cut`` slip
   * - DR27
     - The pair's tie row reached vss only through the substrate.
     - medium
     - A tie ring around the pair, the cascodes and the Q-cell, strapped to vss in metal on both
       sides.
     - ``tie_strap`` in ``make rules``; the planted ``pair_ties_left_out`` slip
   * - DR28
     - The replica sat 56 um from the pair, MX was A B A B without dummies and the pair was not
       mirrored.
     - medium
     - MR and MCR in the pair's rows beside an end dummy, MX as A B B A with end dummies, the pair's
       units A B B A about the centre line.
     - the layout script and its picture
   * - DR29
     - The pins lay inside the cell and vdd ran on 0.4 um Metal1.
     - medium
     - RF pins on TopMetal1 at the top and bottom edges, iref and the code pins on Metal3 at an
       edge, 5 um supply straps on Metal4 with edge pins.
     - the layout script and its picture; ``pin_cuts`` reads the pins by their labels
   * - DR30
     - The datasheet's compression point came from the model.
     - high
     - The compression point is taken from the extracted transistors at every corner.
     - ``make compression``, recorded in ``doc/figures.md``
   * - DR31
     - The bias bench measured gm drift against a typed value.
     - medium
     - The bench simulates its own typical point at 27 C and compares with it.
     - ``bias_gm_temp``, ``bias_gm``
   * - DR32
     - The model's notes called a fitted code a prediction, and its noise row repeats the bench.
     - medium
     - The fit names its codes (0, 4 and 7), code 1 is held out of every part and compared, and
       the notes say that the noise is one fitted source.
     - the model bench's ``gain_error_heldout_db``; ``doc/model.md``
   * - DR33
     - The printed IIP3 moved 0.2 dB with the time step.
     - low
     - The two-tone bench runs at 5 ps, where halving the step moves the IIP3 by 0.002 dB.
     - ``iip3``; ``doc/figures.md``
   * - DR34
     - With the replica's drain at its gate, the cascoded pair's current fell 18%.
     - high
     - MCR cascodes the replica on the same vcas line, so the replica copies the pair's drain.
     - ``nf`` at every corner; the bias bench
   * - DR35
     - A cascode the pair's size left 0.32 V across the pair at ss_cold.
     - medium
     - The cascode is four times the pair's width. The pair has 0.42 V at ss_cold and the drain
       node's pole is above 13 GHz at every corner.
     - ``function`` and ``nf`` at ss_cold; ``cascode_pole``
   * - DR36
     - Without Cn the drawn Cc gave A of 0.76.
     - medium
     - Cc sized again on the cascoded circuit, 28.6 um square for A of 0.87 to 0.90.
     - the ac bench's coupling gain; ``noise_share``

Review of the Q-cell's linearity
--------------------------------

The plan for the degenerated Q-cell was reviewed on trial copies of the cascoded extracted core
before the cell was built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR40
     - Split tails with a resistor between them do not degenerate at RF. Each tail carries about
       160 fF of the DAC's switches and wiring, which shunts the resistor at 1.96 GHz, so N was
       1.24 and the IIP3 fell to -10.1 dBm.
     - high
     - A rsil resistor in series with each MX source, both arms on one common tail, which stays
       the signal's virtual ground. N is read from an .ac run at 1.96 GHz, not from DC values.
     - ``qcell_degeneration`` (the ac bench's ``degeneration``); ``iip3_stretch``
   * - DR41
     - The intercept's gain from degeneration mixed amplitude and power. At equal cancellation the
       intercept power rises by N^3, not N^1.5.
     - medium
     - N sized near 1.5 from runs, not from the formula. The cell took 7 um of MX at 0.17 V
       overdrive, because a wider MX at the same N read 1 to 1.5 dB less IIP3.
     - ``iip3_stretch``; ``qcell_degeneration``
   * - DR42
     - At N = 2 the trim span has no margin, since degeneration flattens the cancellation against
       the code, and the larger MX moves the tank's peak.
     - medium
     - N of 1.5, the DAC unchanged, and the trim caps CT1 and CT2 made smaller for the larger MX.
     - ``gain_span``; the ac bench's ``peak_ghz``

Review of the wideband variant
------------------------------

The plan for the wideband variant was reviewed before its first cut, with the narrowband's
devices, bias and mixer load at the variant's operating point.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR43
     - With the Q-cell's gates on the outputs, its tail has no headroom. With 1.5 mA a side into
       303 ohm at tt and 428 ohm at ss_hot, the outputs sit at 0.72 V and 0.44 to 0.53 V, and MX
       needs 0.62 V of Vgs at 100 uA, so the tail is at 0.10 V at tt and below ground at ss_hot.
     - high
     - The gates are driven from the opposite outputs through MIMs (CX1, CX2) and biased from the
       mean of two taps on the loads, which tracks the outputs' level 0.25 V above them. The cell
       has no DC loop, so it cannot latch on its loads. The cell's degeneration and its second
       DAC, which the IIP3 row needs, take the headroom back at ss_hot: -31.6 mV there at code 7,
       pending after three attempts.
     - ``tail_headroom`` at every corner (the dc bench at code 7), ``gain_span`` at tt and
       ``latch`` at every code and corner
   * - DR47
     - The peaking misses 14 dB at 6 GHz on the plan's own load. With RL of 303 ohm, CL of
       0.16 pF and m of 0.4, the gain falls 3.5 dB at 6 GHz, to 12.1 dB at code 0.
     - medium
     - CL held to 0.13 pF a side with the mixer at its largest gate load, and Lp sized for m near
       0.6. On the first cut CL is 125 fF a side at tt and 1 GHz (mixer quad 46 fF, the opposite
       MX's gate through CX 33 fF, the pair's drain 21 fF, MX's drain 18 fF, wiring estimate
       10 fF, rsil 9 fF, each read by taking it off the output in an ac run), and Lp is 6.5 nH on
       285 ohm. The gain at 6 GHz is 14.8 dB at tt.
     - ``gain_typ`` and ``gain``, whose band minimum includes 6 GHz (the ac bench's
       ``gain_6g_db`` prints it alone)

Review of the tuned tank
------------------------

The plan for the tune bank and the coil sweep was reviewed on the cascoded extracted core, and the
output's stability on the same core with 50 ohm differential ports through ideal baluns.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR44
     - A 3-bit bank cannot keep its steps inside the tank's 1 dB band. Seven steps from 1.727 to
       2.29 GHz average 80 MHz, and binary steps of equal capacitance run from 56 to 115 MHz
       against a 1 dB band of 73 MHz at tt, so the gain falls 2.2 dB between two peaks.
     - high
     - A 4-bit bank (pins t3 to t0). The rule reads: at every band frequency the best code's gain
       lies within 1 dB of that code's own peak.
     - ``tune_falls`` and ``tune_step`` at every corner (the band bench)
   * - DR45
     - An off switch whose nodes are pulled to vss conducts on large swings: at 0.45 V a side the
       branch adds 3.4 kohm a side and compresses the tank by about 1.4 dB.
     - medium
     - Both switch nodes of a branch go through 20 kohm of rsil to the complement of the switch's
       gate, so an off branch sits at vdd and its switch and junctions stay reverse biased.
     - the compression record at the all-off and the default tune codes (``make compression``)
   * - DR46
     - The coil sweep cannot hold today's gain, and its IIP3 falls with the coil: at equal
       cancellation the cell's intercept power falls as 1/Rp^2.
     - medium
     - The sweep ran at the shipped operating point with the gain left to rise. 4 nH stays,
       because no larger coil keeps the IIP3 at -7.5 dBm.
     - the load-coil record (Attempts, Load coil sweep)
   * - DR48
     - The output is not unconditionally stable above the band. At ff_cold and Q code 7, mu falls
       to 0.989 at 4.6 GHz, and at code 0 the output resistance is still negative above 6 GHz.
       The coil's series resistance is held at its 1.96 GHz value, so the tank's loss falls above
       the band while the Q-cell's negative conductance stays. At code 0 the negative part comes
       from the 44 fF that the extraction puts across each cascode, from its drain to the pair's
       drain node: with a capacitive source that coupling and the cascode's gm give a negative
       conductance that grows as f^2. The same coupling drives the outputs' common mode near
       6.9 GHz into oscillation at code 0.
     - medium
     - A series RC of 300 ohm rsil and 64 fF MIM from each output to vss. Its loss grows as f^2 up
       to 8.3 GHz and takes over from the coil's. It costs about 0.9 dB of gain at 1.96 GHz, which
       a wider MX and a larger pair current win back.
     - ``mu_unconditional`` at every corner, every tune code and Q code, with and without the
       mixer load (the stability bench)
   * - DR49
     - The documents gave the load coils' Q of 10 as typical only; with a higher Q the tank is
       under-damped at the upper Q codes.
     - medium
     - The datasheet and README state the load coils' Q as at most 10.
     - no bench: every bench runs the coils at Q 10
