.. ----------------------------------------------------------------------------
.. design_review.rst   Design review findings and their cover
.. ----------------------------------------------------------------------------

==========================
Birlo design review record
==========================

1. Findings
===========

The plan was reviewed before design against the specification and the locked
limits, by reading and hand calculation (R1 to R12). The first cut was then
read and run at the crossings of the specification's ranges (V1 to V6), and
the mend of V1, which changed the quad bias and the ports of if_amplifier,
was read by a fresh reviewer who had only the specification and the changed
plan (F1 to F4). D1 and D2 are decisions taken during the design. The drawn
core, the model and the quadrature pair were then read and run (W1 to W6),
and the plan of the work after the specification was read by a fresh
reviewer who had only the specification, the plan and the netlists (G1 to
G4). The six drawn leaves and the quadrature macro were read and run (X1 to
X5), and the plan for the assembled macros was read by a fresh reviewer
(M1 to M5). A reading of the datasheet against the crossings gave C1.
Each finding is listed below with the fix that the design carries and
the test or run that covers it. Severity is the one given in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Cherry-Hooper gain budgeted as g_m1 R_F gives 5.6 dB instead of
       11 dB, so the chain misses 8 dB at typical.
     - high
     - Stage sizes from the full expression, degenerated stage 1 on its
       own loads, most current in stage 2.
     - conversion at every corner (row gain), function at typical (row
       function_tt).
   * - R2
     - With constant-gm bias every I R drop scales 0.57 to 1.56 times
       typical, so one stack cannot hold both ss_cold and ff_hot.
     - high
     - Swing budgeted at ss_cold, headroom at ff_hot. The IF amplifier
       and buffer take the V/R current nif.
     - row headroom at ss_cold and ff_hot, every saturated device of the
       signal path, the quad at the LO crossings only, and row
       headroom_ff_1v62 at the ff, 85 C, 1.62 V crossing.
   * - R3
     - Stage 2 at 0.5 mA a side swings 0.07 V at ss_cold against the
       0.2 V that -15 dBm needs.
     - high
     - Stage 2 at 1 mA a side with R_D2 for at least 0.3 V a side.
     - compression at every corner with the 2 pF load (row p1db).
   * - R4
     - An open input puts P1dB near -16.5 dBm, and no termination meets
       both P1dB and noise at 11.5 dB of gain.
     - high
     - Kit termination R_T across the pins, 270 ohm in the first cut and
       200 ohm since the V1 mend raised the gain (failure 1.10).
     - compression at every corner and noise at typical (rows p1db and
       noise), and the termination sweep in section 2.1.
   * - R5
     - The noise testbench held the quad through the LO sources, whose
       coupling caps are open at DC, so both states had zero gain.
     - high
     - birlo_core exposes gatep and gaten. The noise testbench drives
       them from vlo plus and minus 0.4 V through 50 ohm.
     - noise prints its held gain in each state and fails when either is
       below half the conversion gain or both have one sign
       (measure/tests/test_noise.py).
   * - R6
     - The common-mode loop of stage 2 never crosses 0 dB, so its phase
       margin does not exist.
     - high
     - The figure is the lowest margin of the loops that cross. A
       common-mode loop below 0 dB is reported by its peak.
     - stability at every corner (row stability) and
       measure/tests/test_stability.py.
   * - R7
     - Class-A replicas and the tail gates slew for about 240 ns at
       ss_cold against the 200 ns wake-up limit.
     - high
     - vrf and vlo held at vdd in power-down, a wake boost on ngm and
       nif with no static current.
     - function and startup at every corner (rows wakeup and startup).
   * - R8
     - A bias core stuck at zero reads as settled, and a slow tail reads
       as settled against a moving final value.
     - high
     - No figure for a final current below half its design value, an
       unsettled final window or an interval cut by the next pd edge.
     - measure/tests/test_startup.py and measure/tests/test_function.py.
   * - R9
     - vlo pulled to vss in power-down puts 2.35 V from gate to drain of
       the quad at ff_hot.
     - medium
     - vlo and vrf held at vdd in power-down.
     - rows stress_awake and stress_powerdown at ff_hot.
   * - R10
     - The CI time estimate left out power-down, the noise transient and
       the cost of faults.
     - medium
     - Faults aimed at short benches, compression in six levels plus a
       small-signal one, function cut to 500 ns, mismatch at typical
       only.
     - The bench times of the CI run are recorded in the README, section 5.
   * - R11
     - Twenty-five tones at -40 dBm each overdrive the chain, and every
       third-order product lands on a tone.
     - low
     - Six tones a run at -40 dBm in total, on a 10 MHz grid chosen so
       that no second- or third-order product of a set is a tone.
     - bandwidth at every corner (row bandwidth), and the single-tone
       comparison in section 2.1.
   * - R12
     - An open pd pin drifts to mid-rail and the macro draws tens of uA.
     - low
     - Weak pull-up on pd.
     - row pd_open at ff_hot, pd started at vdd/2.
   * - D1
     - Split stage-1 tails in the IF amplifier, tried for tail headroom at
       ff_hot, add their current noise to the signal.
     - medium
     - Not kept. Stage 1 was widened and R_S1 lowered instead.
     - noise at typical read 14.6 dB with split tails against 13.3 dB with
       the common tail and the same sizes, in signoff sim runs of scratch
       copies of the schematic.
   * - D2
     - The quad gate reaches 2.35 V above the substrate at ff_hot in
       power-down with the LO running (vlo at vdd plus 0.37 V of LO).
     - low
     - None. Drain and source sit at vdd then, so the channel terminals see
       at most 0.6 V and the gate to bulk voltage falls mostly across the
       depletion layer. The figure is printed as gate_bulk_v beside
       stress_v so that it stays visible.
     - function and powerdown at ff_hot print gate_bulk_v.

   * - V1
     - ff, 85 C, 1.62 V: gain 7.30 dB (6.71 dB under mismatch) with the gm
       pair, the IF stage-1 tail and the quad out of saturation.
     - high
     - Low-threshold quad and IF pairs, a wider gm tail, vlo from a load
       replica (F1), R_F raised to 2.0 kohm, R_D2 lowered to 553 ohm and
       R_T to 200 ohm (failures 1.7 to 1.10).
     - rows gain_ff_1v62, gain_mismatch_ff_1v62 and headroom_ff_1v62 of
       signoff/birlo.toml, and the crossings in section 2.2.
   * - V2
     - Gain 2.1 dB higher at 1.98 V than at 1.62 V (ss, -40 C), because
       nif follows the supply.
     - medium
     - Not mended. The supply-tracking nif is what keeps the IF stack
       saturated at 1.62 V. A supply-independent current would have to be
       set at its 1.62 V value, which leaves the binding gains at 1.62 V
       as they are and only lowers those at 1.98 V. The spread is given in
       the README.
     - crossings in section 2.2 (gain at both supplies).
   * - V3
     - P1dB at ss_cold had 1.05 dB of margin on the schematic.
     - medium
     - R_T at 200 ohm holds the margin after the gain rose.
     - row p1db with the drawn cells extracted, and the P1dB mismatch at
       ss_cold in section 2.3.
   * - V4
     - The start-up bench loaded the bias generator with stale copies of
       its loads.
     - medium
     - The bench runs the whole macro and reads the bias currents in
       blocks that stay schematics. It showed a 233 ns start after a
       supply ramp at ss_cold, mended with a two-unit vrf replica.
     - row startup at every corner.
   * - V5
     - The stability bench opened the loop by device name, which
       extraction renumbers.
     - high
     - The R_F returns leave if_amplifier as ports fbp and fbn and meet the
       stage-2 gates d1p and d1n through metal links in birlo_core, which
       is never drawn. The bench opens the links there.
     - row stability at every corner on the extracted if_amplifier.
   * - V6
     - A comment spoke of a trim in a design that has none.
     - low
     - The comment now says that R was sized with the switch drop.
     - Reading of circuits/bias_generator.spice.
   * - F1
     - Fresh review of the V1 mend: the vlo replica PMOS must sit within
       0.2 V of vdd at ff, 85 C, 1.62 V, so it stays in triode and vlo
       follows the supply.
     - high
     - vlo from one ngm unit through R_rep from vdd (failure 1.8).
     - rows headroom and headroom_ff_1v62, crossings in section 2.2.
   * - F2
     - Fresh review: opening the links removes the R_F current, so the
       bench would read the open-loop stage-2 gain.
     - medium
     - None needed. The bench bridges each opened link with the series
       injection source of the Middlebrook double injection, so R_F keeps
       its current and both modes are measured. Wire loads were added on
       fbp, fbn, d1p and d1n.
     - row stability, and measure/tests/test_stability.py for the feedback
       sign.
   * - F3
     - Fresh review: res_high_po of 1 um width is not a width that the
       kit's KLayout LVS deck extracts.
     - high
     - R_1 and R_F were redrawn at w=1.41 with the same resistance.
     - LVS of if_amplifier in signoff/if_amplifier.toml.
   * - F4
     - Fresh review: P1dB at ss, -40 C, 1.98 V might fall under -15 dBm,
       because the gain is 2 dB higher there.
     - medium
     - Not confirmed. The crossing run gave -12.54 dBm, because P1dB at
       ss is set by the transconductor, whose current does not follow the
       supply.
     - crossings in section 2.2.

   * - W1
     - The model's cubic term left out the IF amplifier and buffer, so its
       IIP3 read 4 to 5 dB above the transistors' two-tone IIP3.
     - high
     - A cubic term of the IF chain fitted from two-tone products of a
       block run that drives the mixer nodes with current, and the
       transconductor's term from the front-end run's products (failures
       2.6 and 2.7).
     - row model_iip3 at every corner (model bench, which runs the
       transistor two-tone itself), measure/tests/test_modelfit.py.
   * - W2
     - Image rejection of two macros with a generator each reached 28.4 dB
       at ss_cold and 30.2 dB in 24 samples at tt.
     - high
     - birlo_iq holds two birlo_signal paths on one bias generator and one
       R_T (failure 1.11).
     - row image_rejection, 8 samples at every corner, and make
       image-rejection (32 samples at tt and ss_cold) in section 2.4.
   * - W3
     - P1dB at ss_cold had 0.6 dB of margin in the worst mismatch sample.
     - medium
     - Lower R_L, a 2.4 mA stage-2 tail and wider followers (failure 1.14).
     - row p1db_ss_cold (8 samples at ss_cold, at least -13.5 dBm).
   * - W4
     - make conversion failed on a fresh clone without the GDS, and then ran
       18 simulations and printed crossing rows as if judged.
     - medium
     - make conversion builds the layout and runs the bench conversion_once,
       which no row reads, once at the corner asked for.
     - The README's two commands on a fresh clone, timed in the README.
   * - W5
     - Stage 1 of if_amplifier had real fingers at the two diffusion breaks
       of its centre group and dummies at the outer groups' ends.
     - low
     - Every stage-1 group ends in a dummy at both ends.
     - LVS and DRC of if_amplifier in signoff/if_amplifier.toml, and a
       reading of layout/if_amplifier.py.
   * - W6
     - The crossings and mismatch runs away from typical predated the last
       bias generator change.
     - low
     - Run again on the final design with make crossings.
     - Section 2.2 and 2.3.
   * - W2b
     - In 32 fixed-seed samples the pair on one bias generator reached
       28.8 dB at tt and 28.9 dB at ss_cold (sample 22 at both), from a
       0.63 dB gain imbalance of the paths' own devices.
     - medium
     - R_S, R_S1, R_L and R_F widened at their values, because the kit's
       resistor mismatch, not the MOS threshold, set the imbalance
       (failures, section 3.9). The worst of 32 samples is now 41.4 dB at
       tt and 41.3 dB at ss_cold.
     - row image_rejection (8 samples a corner) and make image-rejection,
       section 2.4.
   * - G1
     - An IIP3 target of -3 dBm at ss_cold is out of reach, because the IF
       chain alone sits near -2.8 dBm referred to the input.
     - high
     - No IIP3 target. The fitted split (-2.04 dBm gm pair and -2.08 dBm IF
       chain at ss_cold) put the P1dB levers on the IF side.
     - row p1db_ss_cold, and the transistor IIP3 of every corner in the
       model bench and make iip3.
   * - G2
     - birlo_iq with an R_T in each path puts 97 ohm across the pins and
       raises each path's noise figure estimate to about 16.2 dB.
     - high
     - R_T moved from the transconductor to the macro levels, one 200 ohm
       for birlo and one for birlo_iq.
     - rows noise_iq_i and noise_iq_q at tt.
   * - G3
     - The additions for the pair and the model bring CI near 8,300 CPU-s
       before the other leaves are drawn.
     - medium
     - No 16-sample row in CI. The quadrature bench steps at 10 ps, the
       model bench takes the transistor two-tone and the gm fit from one run,
       and the compression bench runs six levels. Long records are make
       targets.
     - CI run time, CPU time and bench times in the README, section 5.
   * - G4
     - bias_generator used res_high_po at w=2 and w=1, which the kit's
       KLayout LVS does not extract.
     - medium
     - R_B at w=2.85, the nif resistor at w=1.41 and the vrf replica
       resistors at w=2.85, with the currents kept.
     - LVS of bias_generator once drawn. The single macro's rows of
       signoff/birlo.toml were run again with the resized generator.
   * - X1
     - Two rows kept under 0.4 dB: the noise figure estimate (14.65 dB,
       14.80 dB a birlo_iq path) and the gain at ff, 85 C, 1.62 V
       (8.36 dB), and the wires between blocks can only cost more.
     - medium
     - The stage-1 tail moved to the constant-gm line, and the gm pair,
       its tail, the stage-1 pair and the resistors were resized with the
       transistor IIP3 held (section 2.9). The noise figure came down from
       14.61 to 14.25 dB and the gain at ff, 85 C, 1.62 V rose from 8.34
       to 9.17 dB, but the 1 dB targets are met only at that nominal
       crossing. The rest stays in signoff/pending with its best figure.
     - Rows noise, noise_margin, noise_iq_i, noise_iq_q, gain_ff_1v62 and
       gain_mismatch_ff_1v62 on the assembled macros, and make crossings
       (section 2.10).
   * - X2
     - The whole .ci/run took 8,979 CPU-s on a fresh clone, at the
       9,000 CPU-s budget before the assembly.
     - medium
     - Leaner start-up, power-down, compression, bandwidth and headroom
       benches, each compared with the old deck (section 2.6), paid for
       the macros.
     - CPU time of the whole run and of each bench in the README,
       section 5.
   * - X3
     - The datasheet's description quoted figures that its own table and
       the README did not.
     - low
     - Every figure of the datasheet is taken from the run that it names.
     - Reading.
   * - X4
     - benches/quadrature.sp said it settled 100 ns while the deck settles
       30 ns.
     - low
     - The comment says what the deck does. One run at 30 and one at 100 ns
       of settling on the assembled macro (section 2.8).
     - quadrature at tt, both settling times.
   * - X5
     - An integrator had no port figures.
     - medium
     - Port bench on the assembled macro at the three corners (benches/
       ports.sp, make ports), datasheet section 10.
     - make ports.
   * - M1
     - Supply straps sized only to the current-density rules drop 30 to
       50 mV over a macro, and 10 mV of vss between the bias generator and
       the IF tails costs 0.4 dB of gain at ff, 85 C, 1.62 V.
     - high
     - m5 straps and m4 or m5 rings sized for at most 3 mV to any block and
       1 mV of vss between the generator and each mirrored tail. birlo_iq's
       feed is symmetric about its axis.
     - Drops computed from the drawn straps by layout/birlo.py and
       layout/birlo_iq.py (datasheet section 11). Magic's resistance
       extraction of either macro exits with signal 11, so the drop row is
       listed in signoff/pending as a tool fault.
   * - M2
     - Once the macros are listed, the circuit faults no longer reach the
       gain row, and stability cannot open a flat extraction's links.
     - high
     - Both slips aim at the noise testbench on birlo_core. The quad gate
       slip leaves no held state with gain, so it is caught by the row
       noise_held_state (failures, section 4.1). stability keeps birlo_core
       over the six extracted leaves.
     - Both faults in the CI run. The README says which netlist each row
       uses.
   * - M3
     - The levers first named do not reach 14.0 dB of noise figure and
       9.0 dB of gain at every crossing together.
     - high
     - Each lever was measured alone, bleeding into the quad sources,
       wider gm devices and a resistor-ratio gain included, and three
       attempts were recorded (section 2.9). The kept design raises the
       smaller margin, the gain at ff, 85 C, 1.62 V in the mismatch
       samples, from 0.20 to 0.96 dB, and the noise figure margin from
       0.39 to 0.75 dB. Neither reaches 1 dB everywhere while the
       transistor IIP3 at ss_cold is held.
     - Lever table and attempts in section 2.9; rows in the CI run.
   * - M4
     - The plan had no CPU line for the macros' rows, a separate LO leakage
       run and two flat DRC, LVS and LEF runs.
     - medium
     - The macros' own rows run at tt only. The LO at the RF pins is read
       from the conversion testbench's 2.40 GHz bin in the mismatch samples
       that already run (row lo_at_rf).
     - CPU time of the whole run and of each bench in the README.
   * - M5
     - The plan's IF output impedance was half the differential value.
     - medium
     - Every port impedance is V_pn over I, with I into the p pin and out of
       the n pin. The measurement tests hold a network whose half value
       fails.
     - make ports at three corners, cross-checked against the buffer's
       bandwidth into 2 pF.
   * - C1
     - The datasheet gave the corners' wake-up for all conditions. At ss,
       -40 C birlo takes 55.0 and 80.0 ns.
     - medium
     - Datasheet sections 1, 3 and 8 name each figure's corners.
     - function on the extracted birlo at two crossings, outside CI
       (datasheet section 8).



2. Runs outside CI
==================

The runs below were made once with signoff sim on scratch copies of the
project, which are not kept in the repository.

2.1 First cut
-------------

The two runs of this section were made on the first cut, before the V1
mend, and come from the schematic.

The termination sweep for R4 replaced R_T at tt. It confirms 270 ohm,
because 400 ohm would take about 0.65 dB off the P1dB at ss_cold, which has
1 dB of margin, and 150 ohm costs 1.6 dB of noise figure.

.. list-table::
   :header-rows: 1

   * - R_T (ohm, simulated)
     - NF estimate (dB)
     - P1dB (dBm)
     - Gain (dB)
   * - 151
     - 15.20
     - -9.03
     - 10.82
   * - 271
     - 13.59
     - -10.96
     - 10.81
   * - 402
     - 12.83
     - -11.61
     - 10.81

The single-tone check for R11 ran one RF tone of -47.8 dBm, the level of
each tone in the multitone runs, at ss_cold. The multitone gain equals the
single-tone gain within 0.02 dB.

.. list-table::
   :header-rows: 1

   * - IF (MHz)
     - Single tone (dB)
     - Multitone (dB)
     - Difference (dB)
   * - 40
     - 10.771
     - 10.767
     - -0.004
   * - 190
     - 9.519
     - 9.510
     - -0.009
   * - 580
     - 3.673
     - 3.656
     - -0.018

The multitone sets have no 200 or 600 MHz tone, so the nearest tones (190
and 580 MHz) were compared.

2.2 Crossings
-------------

Each block's shortest bench was run once at the crossings of the
specification's ranges by ``make crossings`` on main at 766f488, the design
of the CI run of the README, with all six leaves extracted. The target's
configuration (signoff/crossings) adds two corners to the locked three, ss
at -40 C with res and cap low and ff at 85 C with res and cap high, and
each corner runs at 1.62 and 1.98 V. No mismatch is applied in these runs.
The table below gives the figures. Every figure meets its limit.

.. list-table::
   :header-rows: 1

   * - Process, temperature, res and cap
     - Supply (V)
     - Gain (dB)
     - P1dB (dBm)
     - Headroom (mV)
     - IF BW (MHz)
     - Phase margin (deg)
     - Start-up (ns)
   * - ss, -40 C, high
     - 1.62
     - 11.07
     - -12.55
     - 58.0
     - 352
     - 90.1
     - 118.4
   * - ss, -40 C, high
     - 1.98
     - 12.85
     - -11.52
     - 65.2
     - 443
     - 82.8
     - 94.4
   * - ss, -40 C, low
     - 1.62
     - 10.04
     - -10.99
     - 70.0
     - 443
     - 96.4
     - 102.2
   * - ss, -40 C, low
     - 1.98
     - 12.03
     - -9.32
     - 78.9
     - 570
     - 88.0
     - 73.9
   * - ff, 85 C, low
     - 1.62
     - 8.36
     - -8.42
     - 81.1
     - 382
     - 106.8
     - 98.0
   * - ff, 85 C, low
     - 1.98
     - 10.23
     - -7.15
     - 98.1
     - 474
     - 98.8
     - 75.8
   * - ff, 85 C, high
     - 1.62
     - 9.88
     - -10.61
     - 63.7
     - 314
     - 99.4
     - 111.8
   * - ff, 85 C, high
     - 1.98
     - 11.58
     - -9.58
     - 72.8
     - 387
     - 92.6
     - 90.0

The gain spans 8.36 to 12.85 dB over these crossings, and about 1.8 dB of
that comes from the supply, because the IF currents follow it. The ff,
85 C, 1.62 V case is kept as rows of signoff/birlo.toml (gain_ff_1v62,
gain_mismatch_ff_1v62 and headroom_ff_1v62). The wake-up of birlo_iq from
power-down at ss, -40 C, 1.62 V (function_iq) reads 48.5 ns with res and
cap high and 83.0 ns with res and cap low. The wake boost pulse is timed by
a res_high_po and a MIM, so it is shortest with res and cap low. That case
meets its limit and was not analysed further.

The run before this one, on the design with lo_quad and if_amplifier
extracted and the other leaves as schematics, first read -9.1 mV of
saturation margin at ff, 85 C, 1.98 V with res and cap high, which R_1
mends (design failures, section 1.16).

2.3 Mismatch away from typical
------------------------------

Eight fixed-seed mismatch samples were run in the same target and on the
same design at ss_cold and at the ff, 85 C, 1.62 V crossing. The figures
are given below as the range over the samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - P1dB (dBm)
   * - ss_cold
     - 10.74 to 11.26
     - -12.58 to -12.37
   * - ff, 85 C, 1.62 V
     - 8.31 to 8.37
     - -8.45 to -8.29

The P1dB at ss_cold keeps at least 0.92 dB over the project's -13.5 dBm row
and 2.42 dB over the specification's -15 dBm in every sample.

2.4 Image rejection in 32 samples
---------------------------------

``make image-rejection`` ran the quadrature bench in 32 fixed-seed mismatch
samples at tt and at ss_cold, on the six extracted leaves with R_S, R_S1,
R_L and R_F widened. The table below gives the range and the worst sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Image rejection (dB)
     - Under 30 dB
     - Gain imbalance, largest (dB)
     - Phase error, largest (degree)
   * - tt
     - 41.38 to 69.12
     - 0 of 32
     - 0.148
     - 0.31
   * - ss_cold
     - 41.27 to 63.23
     - 0 of 32
     - 0.143
     - 0.56

The run before the widening, with lo_quad and if_amplifier extracted and
the other leaves as schematics, gave 28.83 dB at tt and 28.86 dB at ss_cold
in sample 22, from 0.63 dB of gain imbalance.

2.5 Transistor IIP3
-------------------

``make iip3`` ran the two-tone bench (2.440 and 2.445 GHz, -30 and
-25 dBm a tone, the lower of the two figures) on the earlier design. It gives
-0.36 dBm at tt, -3.99 dBm at ss_cold and +2.64 dBm at ff_hot, within
0.01 dB of the transistor two-tone that the model bench runs in CI.
That run was on the design before the six leaves were extracted in the
rows and before the resistors were widened, and it has not been rerun. On
the current design the model bench's own transistor two-tone in CI gives
-0.74 dBm at tt, -3.28 dBm at ss_cold and +2.69 dBm at ff_hot.

2.6 Leaner benches
------------------

Before the assembly, five benches were made leaner to pay for it, and each
was run once with its old and its new deck by ``signoff sim`` at one corner
on the same netlists (six extracted leaves, no wire loads). The figures are
given below. The conversion bench was left at 5 ps steps, because 10 ps
read its gain 0.015 dB higher, in the direction that would hide a loss of
the thinnest margin (gain_ff_1v62).

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Change
     - Old figure
     - New figure
     - CPU old, new (s)
   * - compression, ss_cold
     - the -18 dBm level dropped, five levels in 195 ns
     - P1dB -12.616 dBm
     - -12.615 dBm
     - 90, 81
   * - startup, tt
     - steps of at most 0.5 ns instead of 0.2 ns
     - 90.43 ns
     - 90.58 ns
     - 58, 26
   * - startup_iq, tt
     - as startup
     - 120.24 ns
     - 120.32 ns
     - 166, 67
   * - powerdown, ff_hot
     - steps of 20 ps instead of 10 ps
     - 0.2560 uA, 0.2910 uA open, 0.4105 V
     - 0.2566 uA, 0.2916 uA open, 0.4093 V
     - 229, 118
   * - bandwidth, tt
     - steps of 10 ps instead of 5 ps
     - 421.3 MHz
     - 421.5 MHz
     - 163, 83
   * - headroom, ss_cold
     - steps of 10 ps instead of 5 ps
     - 57.85 mV
     - 57.92 mV
     - 89, 53

The CPU times of the old and new decks were taken in runs that shared the
machine with other work, so they show the ratio rather than the CI figure.

The resized design's first whole CI run took 10,240 CPU-seconds, over the
budget, so three more benches were made leaner, each compared at one or
two corners on the assembled macro of c64e5b9 with no mismatch. The
compression bench went from 10 to 15 ps steps (P1dB -12.335 against
-12.363 dBm at ss_cold and -9.648 against -9.656 dBm at tt), the conversion
bench from 5 to 10 ps (9.182 against 9.167 dB at ff, 85 C, 1.62 V) and the
function bench from 10 to 15 ps (11.290 against 11.269 dB and the same
wake-up time at tt). No row changed its limit, samples or corners.

2.7 Crossings and mismatch on the assembled macros
--------------------------------------------------

``make crossings`` was run again on main at d3b1551, with both macros
assembled and extracted, in the same configuration as section 2.2. Gain,
P1dB, headroom, bandwidth and start-up come from the assembled birlo, and
the phase margin from birlo_core over the six extracted leaves. No mismatch
is applied in these runs. Every figure meets its limit.

.. list-table::
   :header-rows: 1

   * - Process, temperature, res and cap
     - Supply (V)
     - Gain (dB)
     - P1dB (dBm)
     - Headroom (mV)
     - IF BW (MHz)
     - Phase margin (deg)
     - Start-up (ns)
   * - ss, -40 C, high
     - 1.62
     - 11.04
     - -12.55
     - 57.8
     - 353
     - 90.3
     - 119.9
   * - ss, -40 C, high
     - 1.98
     - 12.82
     - -11.52
     - 65.0
     - 444
     - 83.0
     - 95.4
   * - ss, -40 C, low
     - 1.62
     - 10.01
     - -11.00
     - 69.8
     - 444
     - 96.5
     - 104.2
   * - ss, -40 C, low
     - 1.98
     - 12.00
     - -9.33
     - 78.7
     - 571
     - 88.1
     - 75.1
   * - ff, 85 C, low
     - 1.62
     - 8.34
     - -8.42
     - 80.9
     - 382
     - 106.9
     - 99.4
   * - ff, 85 C, low
     - 1.98
     - 10.22
     - -7.15
     - 97.9
     - 475
     - 98.9
     - 76.8
   * - ff, 85 C, high
     - 1.62
     - 9.85
     - -10.61
     - 63.4
     - 314
     - 99.5
     - 112.7
   * - ff, 85 C, high
     - 1.98
     - 11.55
     - -9.58
     - 72.6
     - 387
     - 92.7
     - 90.9

The gain spans 8.34 to 12.82 dB, against 8.36 to 12.85 dB on the six leaves
with estimated wires, so the drawn routes cost about 0.02 dB at the
crossings. The ff, 85 C, 1.62 V case keeps the least margin and stays a row
of signoff/birlo.toml. The wake-up of birlo_iq at ss, -40 C, 1.62 V reads
47.5 ns with res and cap high and 77.5 ns with res and cap low.

Eight fixed-seed mismatch samples were run in the same target, at ss_cold
and at ff, 85 C, 1.62 V. The flat macro draws its devices' mismatch in
another order than the six leaves did, so these are a new draw of eight
samples rather than the samples of section 2.3 again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - P1dB (dBm)
   * - ss_cold
     - 10.67 to 11.52
     - -12.89 to -12.31
   * - ff, 85 C, 1.62 V
     - 8.20 to 8.45
     - -8.64 to -8.28

The run took 15.4 minutes of wall time and 3,835 CPU-seconds with five runs
at once.

2.8 Quadrature settling
-----------------------

The quadrature bench was run at tt with no mismatch on the assembled macro
(main at d3b1551) with 30 ns of settling, as in CI, and with 100 ns. The
figures agree to the digits below.

.. list-table::
   :header-rows: 1

   * - Settling (ns)
     - Image rejection (dB)
     - Gain imbalance (dB)
     - Phase error (degree)
   * - 30
     - 51.93
     - 0.0126
     - 0.278
   * - 100
     - 51.96
     - 0.0127
     - 0.277

2.9 Noise and gain levers
-------------------------

Each lever of Birlo architecture, section 11.5 was measured alone against
the design of main at ea7f302, at tt for the noise figure estimate and the
power, at ss_cold for P1dB and headroom, and at ff, 85 C, 1.62 V with res
low for the gain and headroom. These runs are on the schematic of every
level, not on the assembled macro, because each lever would have needed its
leaf redrawn and both macros re-fitted. On that schematic the design of
ea7f302 gives 14.16 dB of noise figure and 9.01 dB of gain at ff, 85 C,
1.62 V, against 14.61 and 8.34 dB on the netlists of its CI run, so a lever's
change is read against the first line of the table, not its level. Every
run is a ``signoff sim`` at one corner with no mismatch, in a scratch copy
named as the lever.

.. list-table::
   :header-rows: 1

   * - Lever (run)
     - NF tt (dB)
     - Gain ff 1.62 V (dB)
     - P1dB ss_cold (dBm)
     - Headroom ss_cold (mV)
     - Headroom ff 1.62 V (mV)
     - Power tt (mW)
   * - None (base)
     - 14.16
     - 9.01
     - -12.89
     - 59.1
     - 82.8
     - 14.16
   * - R_L +10 % (rl10)
     - 13.83
     - 9.53
     - -13.38
     - 47.7
     - 80.7
     - 14.15
   * - R_L +30 % (rl30)
     - 13.34
     - 9.95
     - -14.20
     - 16.0
     - 11.7
     - 14.14
   * - R_T 200 to 270 ohm (rt270)
     - 13.43
     - 9.01
     - -13.64
     - 51.0
     - 79.1
     - 14.16
   * - R_F +10 % (rf10)
     - 14.12
     - 9.69
     - -13.12
     - 47.3
     - 82.8
     - 14.16
   * - R_S 40 to 30 ohm (rs30)
     - 13.60
     - 9.81
     - -13.81
     - 48.8
     - 83.6
     - 14.18
   * - R_S 40 to 50 ohm (p3)
     - 14.69
     - 8.28
     - -11.94
     - 52.0
     - 69.1
     - 14.14
   * - gm pair 80 to 120 um (gmw120)
     - 13.70
     - 9.75
     - -13.69
     - 56.6
     - 74.1
     - 14.21
   * - gm tail 50 to 58 units (p2)
     - 13.92
     - 8.82
     - -12.61
     - 46.9
     - 59.4
     - 14.76
   * - R_S1 270 to 220 ohm (rs1m)
     - 13.89
     - 9.99
     - -13.67
     - 40.9
     - 82.8
     - 14.17
   * - R_1 +9 % (r1p)
     - 14.12
     - 9.20
     - -12.93
     - 58.6
     - 82.8
     - 14.13
   * - Tail 1 18 to 22 units, tail 2 48 to 44 (split)
     - 14.07
     - 9.28
     - -13.09
     - 59.1
     - 82.8
     - 14.13
   * - Tail 2 48 to 56 units (p1)
     - 14.15
     - 9.20
     - -12.72
     - -3.9
     - 64.5
     - 14.79
   * - Stage-1 tail on the constant-gm line (cgm1)
     - 14.16
     - 9.73
     - -13.08
     - 58.3
     - 50.1
     - 14.15
   * - Every IF current on the constant-gm line (cgm)
     - 14.17
     - 9.95
     - -13.41
     - 59.1
     - -102.3
     - 14.06
   * - Bleed 0.4 mA a side into srcp and srcn, R_L 512 ohm (b1)
     - 13.16
     - 11.30
     - below -15
     - 9.1
     - 83.9
     - 14.16
   * - b1 with R_S1 397 ohm (b2)
     - 13.65
     - 9.12
     - -13.95
     - 60.8
     - 53.7
     - 14.15
   * - b1 with R_F 1.52 kohm (b3)
     - 13.26
     - 9.20
     - -14.65
     - 60.8
     - 83.9
     - 14.16
   * - Bleed 0.2 mA a side, R_L 414 ohm, R_F 1.68 kohm (b4)
     - 13.73
     - 8.80
     - -13.77
     - 59.7
     - 83.3
     - 14.16
   * - Bleed 0.2 mA a side, R_L 414 ohm, R_S1 316 ohm (b5)
     - 13.88
     - 9.23
     - -13.53
     - 59.7
     - 83.3
     - 14.16
   * - gm tail 58 units with 0.2 mA bled (cur)
     - 13.99
     - 9.00
     - -13.02
     - 47.3
     - 60.2
     - 14.78

The bleeders are res_high_po from vdd to srcp and srcn, which sit about
0.8 V under vdd at every corner because vlo follows vdd, and their own
noise is counted on the RF side. Bleeding lowers the quad's current, so its
source impedance rises (the RF swing at srcp grew by 4 dB in b1) and the
quad compresses earlier: at a given noise figure every bleeding run loses
more P1dB at ss_cold than R_T, R_L or the gm width do. Every other lever
that lowers the noise figure costs P1dB at ss_cold and the transistor IIP3
at about the same rate, about 1 dB of P1dB for 1 dB of noise figure for
R_T and 1.6 dB for R_S or the gm width. Only the tail currents buy noise
figure and linearity together, and they cost power and headroom.

The gain at ff, 85 C, 1.62 V is low against the other corners because the
V/R currents of if_amplifier fall with the supply and the temperature,
while the resistors are low there. Putting the stage-1 tail on the
constant-gm line (cgm1) makes gm1 follow 1/R, so the stage's gain rests on
R_F over R_B, and it lifts that gain by 0.72 dB for 0.26 dB at ss_cold.
The stage-2 tail and the buffer sinks stay on the V/R line, because their
drops set the output level, and on the constant-gm line the buffer sinks
leave saturation at ff, 85 C, 1.62 V (run cgm).

Three attempts were then made, each recorded in the scratch search logs:

1. A coordinate search over R_T, R_S, R_L, R_F, R_S1, R_1, R_D2 and the
   three tail counts, with cgm1 and without it, holding P1dB, headroom and
   power. It stopped at 13.96 dB of noise figure and 9.38 dB of gain
   without cgm1, and 13.99 and 10.07 dB with it, on the schematic, both
   short of what the extraction leaves (about 0.45 dB of noise figure and
   0.8 dB of gain at ff, 85 C, 1.62 V in the mismatch samples).
2. Sequential linear programming over the same sizes plus the gm width and
   the stage-1 width. It reached 13.18 dB and 10.15 dB on the schematic,
   but the transistor IIP3 fell by 0.4 to 0.5 dB at every corner, which
   the issue holds, so it was not kept.
3. The same search with the transistor IIP3 at the three corners, the IF
   bandwidth at ss_cold, every device's headroom and the power held, then
   the tail counts rounded to whole rows. This is the design kept.

The kept design puts the stage-1 tail on ngm (20 units, 1.0 mA), widens
the gm pair from 80 to 110 um on a 62-unit tail (3.1 mA), the stage-1 pair
from 96 to 240 um, and sets R_S 34.9 ohm, R_L 277 ohm, R_S1 308 ohm,
R_1 1.14 kohm, R_F 2.12 kohm, R_D2 677 ohm and a 40-unit stage-2 tail. The
search asked for 224 ohm of R_T, which was taken to 210 ohm once the
extracted leaves showed the IIP3 at ss_cold under its earlier figure
(failures, section 5.2), and R_F was raised by 1 % once the assembled
macros were extracted. The figures of its CI run on a fresh clone of c64e5b9
against the design before are listed below. The rows are those of the CI
run, and the transistor IIP3 comes from the model bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (CI run of d3b1551)
     - Kept design
   * - Noise figure estimate, birlo, tt (dB)
     - 14.61
     - 14.24
   * - Noise figure estimate, each birlo_iq path, tt (dB)
     - 14.74
     - 14.43
   * - Gain at ff, 85 C, 1.62 V (dB)
     - 8.34
     - 9.17
   * - Gain there, worst of 8 mismatch samples (dB)
     - 8.20
     - 8.96
   * - P1dB at ss_cold, worst of 8 mismatch samples (dBm)
     - -12.89
     - -12.70
   * - Headroom at ss_cold and at ff, 85 C, 1.62 V (mV)
     - 57.8 and 80.9
     - 59.3 and 54.5
   * - IF bandwidth, worst corner (MHz)
     - 353
     - 359
   * - Image rejection, worst of 24 samples (dB)
     - 37.2
     - 38.7
   * - Power, tt (mW)
     - 14.16
     - 14.63
   * - Transistor IIP3, tt, ss_cold and ff_hot (dBm)
     - -0.76, -3.36 and 2.66
     - -0.53, -3.24 and 2.87
   * - Model IIP3, tt, ss_cold and ff_hot (dBm)
     - -0.99, -3.27 and 2.80
     - -0.66, -3.18 and 3.02

The smaller of the two margins, the gain in the mismatch samples at ff,
85 C, 1.62 V, rose from 0.20 to 0.96 dB, and the noise figure's from 0.39
to 0.76 dB. Neither target of 1 dB is met everywhere, so noise_margin,
noise_iq_i, noise_iq_q and gain_mismatch_ff_1v62 stay in signoff/pending
with these figures. The last 0.24 dB of noise figure would cost the IIP3 at
ss_cold about as much, and the last 0.04 dB of gain in that mismatch draw
would cost it about 0.03 dB, with 0.03 dB left there. The model bench
now fits three real IF poles, because the wider stage 1 adds a pole near
1 GHz that two poles missed by up to 8.9 % in the band.

2.10 Crossings of the kept design
---------------------------------

``make crossings`` was run on the design of c64e5b9 (a scratch copy of the
tree before it was committed, identical in circuits and layout), with both
macros assembled and extracted, in the configuration of section 2.2. Gain,
P1dB, headroom, bandwidth and start-up come from the assembled birlo, the
phase margin from birlo_core over the six extracted leaves. No mismatch is
applied in the table's runs.

.. list-table::
   :header-rows: 1

   * - Process, temperature, res and cap
     - Supply (V)
     - Gain (dB)
     - P1dB (dBm)
     - Headroom (mV)
     - IF BW (MHz)
     - Phase margin (deg)
     - Start-up (ns)
   * - ss, -40 C, high
     - 1.62
     - 10.83
     - -12.36
     - 59.3
     - 359
     - 90.3
     - 119.4
   * - ss, -40 C, high
     - 1.98
     - 12.09
     - -11.61
     - 66.2
     - 451
     - 82.6
     - 94.8
   * - ss, -40 C, low
     - 1.62
     - 10.38
     - -10.81
     - 71.5
     - 448
     - 97.0
     - 103.8
   * - ss, -40 C, low
     - 1.98
     - 11.78
     - -9.31
     - 80.2
     - 572
     - 87.7
     - 74.6
   * - ff, 85 C, low
     - 1.62
     - 9.17
     - -8.40
     - 54.5
     - 385
     - 108.7
     - 99.4
   * - ff, 85 C, low
     - 1.98
     - 10.56
     - -7.04
     - 99.9
     - 478
     - 99.3
     - 76.8
   * - ff, 85 C, high
     - 1.62
     - 10.21
     - -10.40
     - 64.7
     - 316
     - 100.8
     - 112.7
   * - ff, 85 C, high
     - 1.98
     - 11.41
     - -9.45
     - 73.7
     - 388
     - 93.8
     - 90.7

Every figure meets its limit. The gain spans 9.17 to 12.09 dB, against
8.34 to 12.82 dB before, so the spread fell from 4.5 to 2.9 dB. In eight
mismatch samples the gain at ff, 85 C, 1.62 V spans 8.96 to 9.28 dB and at
ss_cold 10.31 to 11.13 dB, and the P1dB at ss_cold -12.71 to -12.21 dBm.
birlo_iq wakes in 60.5 ns at ss_cold and 87.5 ns at ss, -40 C, 1.62 V with
res and cap low.
