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
to a 40 MHz IF with a conversion gain of 11.13 dB at the typical corner and
at least 8.20 dB over the corners and the mismatch samples of the CI run of
section 4, from one 1.62 to 1.98 V supply, and it has a power-down pin with
a wake-up in under 45 ns.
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
come from ``signoff run signoff/birlo.toml`` in the whole CI run on a fresh
clone of d3b1551. The rows on birlo simulate the assembled macro, extracted
flat by Magic with capacitance only. The noise figure and the phase margin
run on the core level (the schematic of birlo_core over the six extracted
leaves, with no route capacitance between them).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Where
   * - Conversion gain (dB)
     - at least 8
     - 11.13
     - 10.22
     - ff
   * - Conversion gain after wake-up (dB)
     - at least 8
     - 11.15
     - 10.24
     - ff
   * - IF -3 dB bandwidth (MHz)
     - at least 150
     - 417
     - 353
     - ss
   * - Input P1dB (dBm)
     - at least -15
     - -9.84
     - -12.55
     - ss
   * - DSB noise figure, .noise estimate (dB)
     - at most 15, tt
     - 14.61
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
     - 44.0
     - ff
   * - Slowest bias start-up (ns)
     - at most 200
     - 91.6
     - 119.9
     - ss
   * - Cherry-Hooper loop phase margin (deg)
     - at least 45
     - 93.5
     - 90.3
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
parameters of the CI run of section 4 are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - gm1 (mS)
     - 6.38
     - 5.57
     - 6.81
   * - gm3 (mA/V^3)
     - -18.0
     - -25.9
     - -7.0
   * - IF transimpedance (ohm)
     - 902
     - 1018
     - 759
   * - z3 (ohm/mA^2)
     - -106
     - -241
     - -47
   * - IF poles (MHz)
     - 533, 894
     - 489, 763
     - 556, 1032
   * - Input resistance (ohm) and capacitance (fF)
     - 196, 76
     - 218, 77
     - 172, 75

The cubic terms come from the third-order products of two tones, not from
the compression of one tone. At tt a one-tone fit at two levels put both
the gm pair's and the IF chain's intercept about 1.2 to 2 dB higher than
their two-tone products show.

The model's conversion gain agrees with the transistors (benches/conversion.sp)
within 0.02 dB at every corner, against a limit of 0.5 dB. The table below
compares the input IP3 of the model and of the transistors, each from
two-tone runs with the tones and levels of benches/two_tone.sp and the lower
figure of the two levels. The transistor figure comes from the model bench's
own two-tone run, which settles for 50 ns and steps by at most 10 ps. It
agreed with ``make iip3`` within 0.01 dB on an earlier design. The intercepts of the gm pair
(with the quad) and of the IF chain are referred to the RF input from the
fit.

.. list-table::
   :header-rows: 1

   * - IIP3 (dBm)
     - tt
     - ss
     - ff
   * - Model
     - -0.99
     - -3.27
     - 2.80
   * - Transistors
     - -0.76
     - -3.36
     - 2.66
   * - Difference, at most 1 dB
     - 0.23
     - 0.09
     - 0.14
   * - gm pair, from the fit
     - 1.30
     - -1.15
     - 6.09
   * - IF chain, from the fit
     - 3.02
     - 0.83
     - 5.57

The IF chain's intercept was 2 dB below the gm pair's at tt and level with
it at ss before the IF chain was resized for P1dB at ss (lower mixer loads,
2.4 mA in stage 2 and wider followers). It now lies 1.7 dB above the gm
pair's at tt and 2.0 dB above it at ss, where the gm pair sets the figure.
The model adds the two third-order terms in phase, while in the transistors
at tt the gm pair's products lie off those of the IF chain, and there the
model reads 0.23 dB low. The stretch row of at least 0 dBm on the model is met at
ff only.

6. Crossings and mismatch
=========================

The crossings come from a run outside CI (``make crossings`` on main at
d3b1551, design review section 2.7), on the assembled birlo. Over ss at
-40 C and ff at 85 C, at both supplies and with both passive corners, the
gain spans 8.34 to 12.82 dB, the P1dB -12.55 to -7.15 dBm and the IF
bandwidth 314 to 571 MHz. About 1.8 dB of the gain spread comes from the
supply, because the IF currents follow it. In eight fixed-seed mismatch
samples the CI run of section 4 gives a conversion gain of 10.87 to
11.48 dB and a P1dB of -10.22 to -9.56 dBm at tt, a P1dB of -12.89 to
-12.31 dBm at ss, and a gain of 8.20 to 8.45 dB at ff, 85 C, 1.62 V.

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
     - 38.0 to 56.4
     - 37.2 to 54.4
     - 39.0 to 66.7
   * - Wake-up of the slower path (ns)
     - at most 200
     - 35.0
     - 47.5
     - 46.0
   * - Bias start-up after a supply ramp (ns)
     - at most 200
     - 122
     - 166
     - 98
   * - DSB noise figure estimate of each path (dB)
     - at most 15
     - 14.74
     -
     -

The assembled macro alone, with no mismatch, gives 51.9 dB at tt
(signoff/birlo_iq_macro.toml), so the drawn routes take a small part of the
budget. The flat extraction draws the mismatch of its devices in another
order than the six leaves did, so its eight samples are a new draw. On the
leaves, before the assembly, 32 samples at tt and at ss (``make
image-rejection``, design review section 2.4) reached down to 41.4 and
41.3 dB. The wide degeneration, mixer load and feedback resistors of each
path hold its gain to the other's, and every Q route is the mirror image of
its I route.

8. Application notes
====================

The LO must reach both LO pins as a differential sine of about 0.4 V peak a
side behind 50 ohm. The pins are AC-coupled through 1 pF onto a gate bias
that sits 0.15 to 0.21 V under vdd, so the LO source needs no DC path. In
power-down the gate bias is pulled to vdd and the quad gates then reach vdd
plus the LO peak, so the LO may run in power-down.

The RF pins are terminated on chip by 200 ohm across them, which sets the
P1dB against the noise figure. A 100 ohm differential source sees the
termination in parallel with the gate networks (section 10).

The IF pins are DC-coupled source followers biased by about 0.8 mA each at
tt. The datasheet figures assume 2 pF between them. A larger load lowers
the IF bandwidth, whose dominant pole is the followers' output resistance
against the load.

The pd pin powers the macro down when high and has a weak pull-up, so an
open pin powers it down too. Wake-up from power-down to within 1 dB of the
final gain takes at most 44.0 ns, and 47.5 ns for both paths of birlo_iq.

9. Curves
=========

The curves below are made by ``make plots`` (doc/plots.py), which runs
``signoff sim`` with no mismatch into build/plots and names the runs in
each figure. They were drawn on main at d3b1551, with the assembled birlo
extracted.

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

The leaves are placed as instances in the two assembled macros of section
11, whose flat extractions every bench on birlo or birlo_iq simulates.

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

10. Port figures
================

The port figures below come from ``make ports``, which runs the port bench
(benches/ports.sp) on the assembled birlo at the three corners (main at
d3b1551, runs build/ports/tt, ss_cold and ff_hot). The macro is awake with
no RF, and the LO sources rest at DC 0 behind their 50 ohm, so the quad
sits at its crossing. Every impedance is differential, V_pn over I with an
AC current I driven into the p pin and out of the n pin, and each port is
measured with its own source resistors removed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - RF input impedance at 2.44 GHz (ohm)
     - 186.0 - j45.6
     - 203.4 - j56.3
     - 166.3 - j35.5
   * - RF return loss against 100 ohm at 2.40, 2.44 and 2.48 GHz (dB)
     - 9.48, 9.47, 9.47
     - 8.38, 8.37, 8.37
     - 11.07, 11.06, 11.05
   * - LO input impedance at 2.40 GHz (ohm)
     - 49.9 - j1113
     - 45.5 - j1101
     - 55.4 - j1121
   * - IF output impedance, 1 to 40 MHz (ohm)
     - 163.3
     - 183.8
     - 145.7
   * - IF output common mode (V)
     - 0.540
     - 0.455
     - 0.629
   * - 1 / (2 pi Z_IF 2 pF) (MHz)
     - 487
     - 433
     - 546
   * - Output buffer's own bandwidth into 2 pF (MHz)
     - 581
     - 505
     - 657

The RF input is the 200 ohm termination in parallel with the gate networks
of the transconductor, so it sits above 100 ohm, and the return loss is flat
across the band. The LO input is nearly a pure capacitance of about 60 fF,
the 1 pF coupling caps in series with the quad gates. The IF output
impedance is flat from 1 to 40 MHz. Its RC estimate with the 2 pF load lies
14 to 17% under the buffer's own bandwidth (signoff/output_buffer.toml in
the CI run of section 4) at every corner and in the same order, while half
the impedance would put it near twice the bandwidth.

The figures below come from the eight mismatch samples at tt of the
conversion bench in the CI run of section 4 (-30 dBm RF at 2.44 GHz, the
2.40 GHz LO running), read from the same 25 ns window as the gain, which
holds whole periods of RF, LO and IF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - 8 samples at tt
     - No mismatch, tt
   * - IF differential offset (mV)
     -
     - -33.2 to +27.5
     - 1.3
   * - LO at the IF pins, 2.40 GHz bin (mV)
     -
     - at most 0.46
     - 0.10
   * - LO at the RF pins, 2.40 GHz bin (dBm)
     - at most -60
     - -98.0 to -81.1
     - -98.8

.. figure:: figures/return_loss.png

   RF return loss against 100 ohm at the three corners (port bench, runs
   build/plots/ports_tt, ports_ss_cold and ports_ff_hot, assembled macro
   extracted).

11. Layout of the macros
========================

birlo and birlo_iq are drawn by layout/birlo.py and layout/birlo_iq.py,
which place the six leaf cells as instances, draw R_T and the two
metal-1 R_F links of each path, and route every net between the blocks by
explicit segments. ``make layout`` builds their GDS and LEF with the
leaves'. The LEF abstracts are CLASS BLOCK with every pin on the edge and
the rest of the metal as obstruction. Both macros show zero DRC errors in
the kit's KLayout deck and in Magic's full rules, and an LVS match against
circuits/birlo.spice and circuits/birlo_iq.spice, in the CI run of the
README.

.. list-table::
   :header-rows: 1

   * - Macro
     - Size (um)
     - Area (um2)
     - Floor plan
   * - birlo
     - 198.8 x 151.6
     - 30,144
     - signal west to east: R_T at the RF pins, the transconductor turned
       so that its caps face them, the quad on the gm drains under
       lo_input, then if_amplifier with output_buffer below it and the IF
       pins on the east edge. The bias generator sits south-west, with pd
       on the south edge.
   * - birlo_iq
     - 274.3 x 215.4
     - 59,084
     - mirror-symmetric about its horizontal axis: R_T and the RF pins on
       the axis at the west edge, the I path in the north half and the Q
       path, drawn as its mirror image, in the south half, the bias
       generator on the axis between them.

The pins of each macro are listed below. Positions are in um from the lower
left corner of the LEF abstract.

.. list-table::
   :header-rows: 1

   * - Macro
     - Pin
     - Edge
     - Metal
     - Position (um)
   * - birlo
     - rfp, rfn
     - west
     - met3
     - y 103.20 to 104.70, 105.70 to 107.20
   * - birlo
     - lop, lon
     - north
     - met4
     - x 91.27 to 93.27, 127.23 to 129.23
   * - birlo
     - ifp, ifn
     - east
     - met3
     - y 17.34 to 18.17, 14.68 to 15.51
   * - birlo
     - pd
     - south
     - met3
     - x 4.95 to 5.35
   * - birlo
     - vdd
     - east, west
     - met5
     - east y 89.50 to 102.10 and 25.50 to 30.90, west y 47.30 to 51.70
   * - birlo
     - vss
     - west, east
     - met5
     - west y 100.20 to 112.20, both edges y 14.40 to 23.90, east y 32.50
       to 52.90
   * - birlo_iq
     - rfp, rfn
     - west
     - met2
     - y 108.70 to 109.70, 105.70 to 106.70
   * - birlo_iq
     - loip, loin
     - north
     - met3
     - x 100.52 to 102.52, 136.48 to 138.48
   * - birlo_iq
     - loqp, loqn
     - south
     - met3
     - x 100.52 to 102.52, 136.48 to 138.48
   * - birlo_iq
     - ifip, ifin
     - east
     - met2
     - y 195.33 to 196.36, 197.99 to 199.02
   * - birlo_iq
     - ifqp, ifqn
     - east
     - met2
     - y 19.04 to 20.07, 16.38 to 17.41
   * - birlo_iq
     - pd
     - east
     - met3
     - y 107.40 to 108.00
   * - birlo_iq
     - vdd
     - east
     - met5
     - y 171.20 to 187.20 and 28.20 to 44.20
   * - birlo_iq
     - vss
     - west, east
     - met5
     - west y 89.70 to 125.70, east y 98.70 to 116.70, 193.70 to 200.70
       and 14.70 to 21.70

11.1 Supply drop
----------------

vdd and vss reach the blocks on met5 straps over them and met4 or met5
rings at the edge, sized for the drop rather than the current density. The
drops below are computed by the layout scripts from the drawn strap widths
and lengths and the cut counts (``python3 layout/birlo.py`` and
``layout/birlo_iq.py``), with each block's whole current taken at the far
end of its strap. The currents are the budget of 12 mA for birlo and 22 mA
for birlo_iq, split by block as an operating point of the schematic splits
it (the ff_hot operating point draws 11.2 and 20.9 mA). Sheet resistances
are the kit's at room temperature, and the metals are about 17% more
resistive at 85 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (mV)
     - birlo (mV)
     - birlo_iq (mV)
   * - Worst vdd drop to a block
     - 3
     - 1.51 (if_amplifier)
     - 1.75 (bias_generator)
   * - Worst vss rise at a block
     - 3
     - 0.84 (transconductor)
     - 0.90 (bias_generator)
   * - vss between the bias generator and a mirrored tail
     - 1
     - 0.50 (transconductor)
     - 0.40 (output_buffer)
   * - vdd between the I and Q paths
     -
     -
     - 0.14

At 85 C these become at most 2.05 mV of drop and 0.58 mV of vss
difference. Magic's resistance extraction exits with signal 11 on either
flat macro, so no extracted drop is given, and the row waits in
signoff/pending. The drop inside each leaf is not counted.

.. figure:: figures/birlo.png

   birlo, the assembled macro.

.. figure:: figures/birlo_iq.png

   birlo_iq, the assembled quadrature macro.
