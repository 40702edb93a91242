.. ----------------------------------------------------------------------------
.. datasheet.rst   Birlo mixer datasheet
.. ----------------------------------------------------------------------------

====================================================
Birlo 2.4 GHz downconversion mixer, SKY130 datasheet
====================================================

1. Description
==============

Birlo is a double-balanced Gilbert-cell downconversion mixer hard macro on
SKY130 for a duty-cycled 2.4 GHz receiver. It converts a 2.44 GHz RF input
to a 40 MHz IF with a conversion gain of 11.7 dB at the typical corner and
at least 8.4 dB over corners, crossings and mismatch, from one 1.62 to
1.98 V supply, and it has a power-down pin with a wake-up in under 60 ns.
birlo_iq is a quadrature macro of two such signal paths on one RF input,
one termination and one bias generator, for image rejection (section 7).

A degenerated nfet_01v8 pair turns the RF voltage into a current, a
low-threshold LO switching quad commutates it into res_high_po mixer loads,
a Cherry-Hooper IF amplifier lifts it, and two source followers drive the
2 pF differential IF load. The Cherry-Hooper stage has shunt-feedback
resistors around its second stage, whose low node impedances keep the IF
pole near 300 MHz (reference thesis, Design and Implementation of RF Mixers
with the Cherry Hooper Technique and Passive Elements, sections 3.3 and
3.5). A constant-gm beta-multiplier bias generator sets the transconductor
current, so that the mixer gain holds over process and temperature. It also
sets a supply-tracking current for the IF stages and the quad and
transconductor gate biases. There is no trim, and every figure is
untrimmed.

2. Pins
=======

The macro has the pins listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - one supply of 1.62 to 1.98 V
   * - rfp, rfn
     - input
     - RF, AC-coupled on chip, 200 ohm across the pins
   * - lop, lon
     - input
     - LO, AC-coupled on chip onto its own bias
   * - ifp, ifn
     - output
     - IF, DC-coupled source followers
   * - pd
     - input
     - CMOS level, high powers the macro down, weak pull-up so that an
       open pin powers down

3. Operating conditions
=======================

Every figure of this datasheet holds under the conditions below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - RF source
     - 2.44 GHz, 100 ohm differential, level given as available power
   * - LO drive
     - 2.40 GHz sine, 0.4 V peak EMF per side behind 50 ohm per side
   * - IF load
     - 2 pF between ifp and ifn
   * - pd
     - driven behind 200 ohm with 1 ns edges

Conversion gain is the differential IF voltage across the load over the
differential RF voltage at the pins.

4. Electrical characteristics
=============================

The table below gives each figure at the typical corner (tt, 1.8 V, 27 C)
and its worst value over the slow corner (ss, 1.62 V, -40 C, res and cap
high) and the fast corner (ff, 1.98 V, 85 C, res and cap low). The figures
come from ``signoff run signoff/birlo.toml`` in a whole CI run on a fresh
clone,
with all six leaf cells simulated from their drawn layouts, extracted with
capacitance only, and estimated loads for R_T and the wires between them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Where
   * - Conversion gain (dB)
     - at least 8
     - 11.15
     - 10.23
     - ff
   * - Conversion gain after wake-up (dB)
     - at least 8
     - 11.17
     - 10.25
     - ff
   * - IF -3 dB bandwidth (MHz)
     - at least 150
     - 416
     - 352
     - ss
   * - Input P1dB (dBm)
     - at least -15
     - -9.84
     - -12.55
     - ss
   * - DSB noise figure, .noise estimate (dB)
     - at most 15, tt
     - 14.65
     -
     -
   * - Power (mW)
     - at most 16, tt
     - 14.16
     -
     -
   * - Power-down current (uA)
     - at most 2, ff
     -
     - 0.258
     - ff
   * - Wake-up to within 1 dB of final gain (ns)
     - at most 200
     - 32.5
     - 43.5
     - ff
   * - Slowest bias start-up (ns)
     - at most 200
     - 90.6
     - 118.4
     - ss
   * - Cherry-Hooper loop phase margin (deg)
     - at least 45
     - 93.5
     - 90.1
     - ss

The noise figure is an estimate. ngspice has no periodic noise analysis, so
.noise runs with the quad held in each switching state, and noise folded
from the LO harmonics and the switching instants is left out.

5. Linearity and the model
==========================

The Verilog-A model (model/birlo.va, compiled with OpenVAF) carries the RF
input admittance, a transconductance with a cubic term, a tanh commutation
of the LO, two real IF poles and a cubic compression term of the IF
amplifier and buffer, v = z_if·i + z3·i³, on the IF current behind the
poles. Its parameters are fitted at each corner from block runs of the
transistors by the model bench (model/bench.py). A two-tone run of the macro
at 2.440 and 2.445 GHz, -30 and -25 dBm a tone, gives the transconductance
and its cubic term from the mixer current between the quad and the mixer
loads, and the IF transimpedance from the IF output over that current. An
AC run with the quad held gives the pole shape. A transient run with the
quad held drives the mixer nodes with the same two-tone currents at 40 and
45 MHz, and the IF chain's third-order products give z3. The fitted
parameters are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - gm1 (mS)
     - 6.71
     - 5.89
     - 7.09
   * - gm3 (mA/V^3)
     - -14.6
     - -33.5
     - -6.6
   * - IF transimpedance (ohm)
     - 904
     - 1016
     - 762
   * - z3 (ohm/mA^2)
     - -106
     - -244
     - -48
   * - IF poles (MHz)
     - 534, 911
     - 492, 774
     - 558, 1074
   * - Input resistance (ohm) and capacitance (fF)
     - 195, 58
     - 217, 59
     - 171, 58

The cubic terms come from the third-order products of two tones, not from
the compression of one tone. At tt a one-tone fit at two levels put both
the gm pair's and the IF chain's intercept about 1.2 to 2 dB higher than
their two-tone products show.

The model's conversion gain agrees with the transistors (benches/conversion.sp)
within 0.02 dB at every corner, against a limit of 0.5 dB. The table below
compares the input IP3 of the model and of the transistors, each from
two-tone runs with the tones and levels of benches/two_tone.sp and the lower
figure of the two levels. The transistor figure comes from the model bench's
own two-tone run, which settles for 50 ns and steps by at most 10 ps, and
agrees with ``make iip3`` within 0.01 dB. The intercepts of the gm pair
(with the quad) and of the IF chain are referred to the RF input from the
fit.

.. list-table::
   :header-rows: 1

   * - IIP3 (dBm)
     - tt
     - ss
     - ff
   * - Model
     - -0.93
     - -3.20
     - 2.80
   * - Transistors
     - -0.74
     - -3.28
     - 2.69
   * - Difference, at most 1 dB
     - 0.20
     - 0.08
     - 0.11
   * - gm pair, from the fit
     - 1.28
     - -1.06
     - 6.04
   * - IF chain, from the fit
     - 3.09
     - 0.87
     - 5.63

The IF chain's intercept was 2 dB below the gm pair's at tt and level with
it at ss before the IF chain was resized for P1dB at ss (lower mixer loads,
2.4 mA in stage 2 and wider followers). It now lies 1.8 dB above the gm
pair's at tt and 1.9 dB above it at ss, where the gm pair sets the figure.
The model adds the two third-order terms in phase, while in the transistors
at tt the gm pair's products lie off those of the IF chain, and there the
model reads 0.20 dB low. The stretch row of at least 0 dBm on the model is met at
ff only.

6. Crossings and mismatch
=========================

The crossings come from a run outside CI (``make crossings``, design review
section 2.2) on the design of section 4. Over ss at -40 C and ff at 85 C, at
both supplies and with both passive corners, the gain spans 8.36 to
12.85 dB, the P1dB -12.55 to -7.15 dBm and the IF bandwidth 314 to
570 MHz. About 1.8 dB of the gain spread comes from the supply, because the
IF currents follow it. On the current design the mismatch rows of the CI
run give a conversion gain of 10.91 to 11.28 dB and a P1dB of -9.88 to
-9.67 dBm at tt in eight fixed-seed samples, a P1dB of -12.58 to
-12.37 dBm at ss, and a gain of 8.31 to 8.37 dB at ff, 85 C, 1.62 V.

7. Quadrature pair
==================

birlo_iq (circuits/birlo_iq.spice) holds two signal paths (birlo_signal:
transconductor, quad, IF amplifier and buffer) on one RF input, with one
200 ohm termination, one bias generator and an lo_input for each path. Its
pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - one supply of 1.62 to 1.98 V
   * - rfp, rfn
     - input
     - RF, shared by both paths, 200 ohm across the pins
   * - loip, loin, loqp, loqn
     - input
     - I and Q LO, each as the single macro's LO
   * - ifip, ifin, ifqp, ifqn
     - output
     - I and Q IF, each into 2 pF differential
   * - pd
     - input
     - as the single macro's

The paths share the bias, so only their own devices set the gain and phase
balance. Without mismatch they are balanced by construction, so the image
rejection is judged over eight mismatch samples at each corner. The table
below gives the pair's figures from the CI run of section 4.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
   * - Image rejection, 8 samples (dB)
     - at least 30
     - 42.4 to 52.7
     - 41.6 to 52.5
     - 43.1 to 66.9
   * - Wake-up of the slower path (ns)
     - at most 200
     - 35.0
     - 48.5
     - 46.0
   * - Bias start-up after a supply ramp (ns)
     - at most 200
     - 120
     - 162
     - 96
   * - DSB noise figure estimate of each path (dB)
     - at most 15
     - 14.80
     -
     -

Thirty-two samples at tt and at ss (``make image-rejection``, design review
section 2.4) reach down to 41.4 and 41.3 dB, with gain imbalances under
0.15 dB and phase errors under 0.6 degree. The wide degeneration, mixer
load and feedback resistors of each path hold its gain to the other's. The I and Q
LO routes must be matched in the assembly, because any skew between them
adds phase error.

8. Application notes
====================

The LO must reach both LO pins as a differential sine of about 0.4 V peak a
side behind 50 ohm. The pins are AC-coupled through 1 pF onto a gate bias
that sits 0.15 to 0.21 V under vdd, so the LO source needs no DC path. In
power-down the gate bias is pulled to vdd and the quad gates then reach vdd
plus the LO peak, so the LO may run in power-down.

The RF pins are terminated on chip by 200 ohm across them, which sets the
P1dB against the noise figure. A 100 ohm differential source sees the
termination in parallel with the gate networks (about 195 ohm and 58 fF at
2.44 GHz and tt).

The IF pins are DC-coupled source followers biased by about 0.8 mA each at
tt. The datasheet figures assume 2 pF between them. A larger load lowers
the IF bandwidth, whose dominant pole is the followers' output resistance
against the load.

The pd pin powers the macro down when high and has a weak pull-up, so an
open pin powers it down too. Wake-up from power-down to within 1 dB of the
final gain takes at most 43.5 ns, and 48.5 ns for both paths of birlo_iq.

9. Curves
=========

The curves below are made by ``make plots`` (doc/plots.py), which runs
``signoff sim`` with no mismatch into build/plots and names the runs in
each figure. All six leaf cells are extracted.

.. figure:: figures/gain_if.png

   Conversion gain against IF frequency at the three corners (bandwidth
   bench).

.. figure:: figures/output_input.png

   IF output against input power at tt, with the 1 dB point (compression
   bench) and the third-order line from the two-tone run.

.. figure:: figures/wake_up.png

   Wake-up from power-down at tt (function bench).

.. figure:: figures/gain_supply.png

   Conversion gain over supply at the three corners (conversion bench).

Every leaf is drawn by a short klayout.db script of its own under layout/,
on the shared primitives of layout/primitives.py, and ``make layout`` builds
each GDS and a LEF abstract beside it (build/gds, build/lef). The pictures
below are made from those GDS by ``make figures``. The sizes of the cells
are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Drawing
   * - lo_quad
     - 23.7 x 7.4
     - switches interdigitated between dummies
   * - if_amplifier
     - 68.3 x 65.2
     - pairs common-centroid, dummies at both ends of every group
   * - transconductor
     - 76.9 x 68.4
     - gm pair ABBA with dummies, R_S beside it, tail around its centre,
       caps and bias resistors mirrored about the pair's axis
   * - lo_input
     - 61.0 x 48.9
     - bias resistors with dummies between the two caps
   * - output_buffer
     - 68.0 x 22.7
     - each follower in its own deep n-well with its p-well tied to its
       source, sinks interdigitated
   * - bias_generator
     - 89.8 x 65.6
     - beta-multiplier NMOS common-centroid, PMOS mirror bank
       interdigitated with dummies, R_B with dummies

All six cells are simulated from their extracted netlists in every row of
section 4. Only the wires between the blocks and R_T stay estimated, until
the macro is assembled.

.. figure:: figures/lo_quad.png

   lo_quad, the quad interdigitated between dummies.

.. figure:: figures/if_amplifier.png

   if_amplifier, each pair common-centroid with its tail beside it.

.. figure:: figures/transconductor.png

   transconductor.

.. figure:: figures/lo_input.png

   lo_input.

.. figure:: figures/output_buffer.png

   output_buffer.

.. figure:: figures/bias_generator.png

   bias_generator.
