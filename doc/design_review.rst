.. ----------------------------------------------------------------------------
.. design_review.rst   Design review findings and their cover
.. ----------------------------------------------------------------------------

==========================
Birlo design review record
==========================

1. Findings
===========

The plan was reviewed before design against the specification and the
locked limits, by reading and hand calculation. Each finding is listed
below with the fix that the design carries and the test or run that covers
it. Severity is the one given in the review.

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
       signal path, the quad at the LO crossings only. The ff 1.62 V 85 C
       crossing is not run yet.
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
     - Kit termination R_T of 270 ohm across the pins, gain target
       10.5 dB at typical.
     - compression and noise at typical (rows p1db and noise), and the
       termination sweep in section 2.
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
       comparison in section 2.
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

2. Runs outside CI
==================

The runs below were made once with signoff sim on scratch copies of the
circuits, which are not kept in the repository. All figures come from the
schematic.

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

The crossings outside CI (ss at -40 C, ff at 85 C and 1.62 V, passives
against transistors) are not run yet.
