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
to a 40 MHz IF with a conversion gain of 11.25 dB at the typical corner and
at least 8.96 dB over the corners and the mismatch samples of the CI run of
section 4, from one 1.62 to 1.98 V supply. It has a power-down pin with a
wake-up of at most 45.5 ns at the corners of section 4, longer at ss and
-40 C (section 8), and within the specification's 200 ns in every case run.
birlo_iq is a quadrature macro of two such signal paths on one RF input,
one termination and one bias generator, for image rejection (section 7).

A degenerated nfet_01v8 pair turns the RF voltage into a current, a
low-threshold LO switching quad commutates it into res_high_po mixer loads,
a Cherry-Hooper IF amplifier lifts it, and two source followers drive the
2 pF differential IF load. The Cherry-Hooper stage has shunt-feedback
resistors around its second stage, whose low node impedances keep the IF
pole near 300 MHz (reference thesis, Design and Implementation of RF Mixers
with the Cherry Hooper Technique and Passive Elements, sections 3.3 and
3.5). A constant-gm beta-multiplier bias generator sets the transconductor and IF
stage-1 currents, so that the gain of both rests on resistor ratios over
process and temperature. It also sets a supply-tracking current for IF
stage 2 and the buffer, and the quad and transconductor gate biases. There is no trim, and every figure is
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
     - RF, AC-coupled on chip, 210 ohm across the pins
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

The macro is specified for the conditions below. Each figure of this
datasheet is given at the corners or crossings that its section names.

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
clone of c64e5b9. The rows on birlo simulate the assembled macro, extracted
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
     - 11.25
     - 10.56
     - ff
   * - Conversion gain after wake-up (dB)
     - at least 8
     - 11.27
     - 10.58
     - ff
   * - IF -3 dB bandwidth (MHz)
     - at least 150
     - 420
     - 359
     - ss
   * - Input P1dB (dBm)
     - at least -15
     - -9.66
     - -12.36
     - ss
   * - DSB noise figure, .noise estimate (dB)
     - at most 15, tt
     - 14.24
     -
     -
   * - Power (mW)
     - at most 16, tt
     - 14.63
     -
     -
   * - Power-down current (uA)
     - at most 2, ff
     -
     - 0.264
     - ff
   * - Wake-up to within 1 dB of final gain (ns)
     - at most 200
     - 34.0
     - 45.5
     - ss
   * - Slowest bias start-up (ns)
     - at most 200
     - 91.3
     - 119.4
     - ss
   * - Cherry-Hooper loop phase margin (deg)
     - at least 45
     - 93.8
     - 90.3
     - ss

The noise figure is an estimate. ngspice has no periodic noise analysis, so
.noise runs with the quad held in each switching state, and noise folded
from the LO harmonics and the switching instants is left out.

4.1 Noise budget
----------------

The noise bench prints the noise factor that each block adds, referred to
the 100 ohm source, as the mean of the two held quad states. RF blocks are
read at the mixer nodes at 2.44 GHz and IF blocks at the IF pins through the
DSB conversion gain, so the noise factor is 1 plus the sum of the column.
The table below gives the figures at tt from the CI run of section 4, on the
core level (the schematic of birlo_core over the six extracted leaves).

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Added noise factor
     - Share of F (%)
   * - Source
     - 100 ohm differential
     - 1 (reference)
     - 3.8
   * - R_T
     - termination
     - 0.48
     - 1.8
   * - gm pair
     - xm1, xm2 of transconductor
     - 6.52
     - 24.5
   * - gm bias
     - gate bias resistors of transconductor
     - 0.02
     - 0.1
   * - R_S
     - degeneration
     - 2.44
     - 9.2
   * - Tail
     - transconductor tail
     - 0.002
     - 0.0
   * - Quad
     - lo_quad
     - 0.008
     - 0.0
   * - Mixer loads
     - R_L
     - 3.39
     - 12.7
   * - IF stage 1
     - pair, R_S1, R_1, tail 1
     - 9.71
     - 36.5
   * - IF stage 2
     - pair, R_D2, R_F, tail 2, feedback links
     - 2.54
     - 9.6
   * - Buffer
     - output_buffer
     - 0.46
     - 1.7
   * - LO input
     - lo_input
     - 0.000
     - 0.0
   * - Bias generator
     - bias_generator
     - 0.005
     - 0.0
   * - Total
     -
     - 26.57 (14.24 dB)
     - 100

IF stage 1 and the gm pair set most of the figure. Within stage 1, R_S1
gives 52 %, R_1 25 % and the pair 24 % (the same run, split by device), and
the RF side as a whole adds 9.46 against the IF side's 16.11. The quad
adds almost nothing here, because it is held in one state. The figures of
each birlo_iq path are a few percent higher in every block (14.43 dB in
all), and the other path adds 0.014.

5. Linearity and the model
==========================

The Verilog-A model (model/birlo.va, compiled with OpenVAF) carries the RF
input admittance, a transconductance with a cubic term, a tanh commutation
of the LO, three real IF poles and a cubic compression term of the IF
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
     - 7.68
     - 6.73
     - 8.13
   * - gm3 (mA/V^3)
     - -19.6
     - -29.9
     - -7.7
   * - IF transimpedance (ohm)
     - 757
     - 822
     - 659
   * - z3 (ohm/mA^2)
     - -58
     - -129
     - -27
   * - IF poles (MHz)
     - 551, 1255, 1255
     - 516, 1069, 1069
     - 556, 1505, 1505
   * - Input resistance (ohm) and capacitance (fF)
     - 204, 95
     - 227, 97
     - 179, 94

The second and third poles land together, a pair that two real poles
could not follow to 5 % from 1 MHz to 1 GHz once stage 1 was widened
(design review, section 2.9).

The cubic terms come from the third-order products of two tones, not from
the compression of one tone. At tt a one-tone fit at two levels put both
the gm pair's and the IF chain's intercept about 1.2 to 2 dB higher than
their two-tone products show.

The model's conversion gain agrees with the transistors (benches/conversion.sp)
within 0.015 dB at every corner, against a limit of 0.5 dB. The table below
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
     - -0.66
     - -3.18
     - 3.02
   * - Transistors
     - -0.53
     - -3.24
     - 2.87
   * - Difference, at most 1 dB
     - 0.13
     - 0.06
     - 0.15
   * - gm pair, from the fit
     - 1.65
     - -1.04
     - 6.37
   * - IF chain, from the fit
     - 3.17
     - 0.89
     - 5.78

The IF chain's intercept lies 1.5 dB above the gm pair's at tt and 1.9 dB
above it at ss, where the gm pair sets the figure. The model adds the two
third-order terms in phase, and it reads 0.13 dB low at tt and 0.15 dB high
at ff. The model runs use a reltol of 1e-4, because at the default its
third-order products at ff sit only 16 dB over the run's numerical floor.
The stretch row of at least 0 dBm on the model is met at ff only. The
transistor figures lie 0.23, 0.12 and 0.21 dB above those of the design
before the noise and gain work (-0.76, -3.36 and 2.66 dBm in the CI run of
d3b1551).

6. Crossings and mismatch
=========================

The crossings come from a run outside CI (``make crossings`` on the design
of c64e5b9, design review section 2.10), on the assembled birlo. Over ss
at -40 C and ff at 85 C, at both supplies and with both passive corners,
the gain spans 9.17 to 12.09 dB, the P1dB -12.36 to -7.04 dBm and the IF
bandwidth 316 to 572 MHz. The stage-1 current follows the constant-gm
line, so the supply moves the gain less than before (4.5 dB of spread
then, 2.9 dB now). In eight fixed-seed mismatch samples the CI run of
section 4 gives a conversion gain of 10.90 to 11.45 dB and a P1dB of -9.99
to -9.45 dBm at tt, a P1dB of -12.70 to -12.21 dBm at ss, and a gain of
8.96 to 9.28 dB at ff, 85 C, 1.62 V.

7. Quadrature pair
==================

birlo_iq (circuits/birlo_iq.spice) holds two signal paths (birlo_signal:
transconductor, quad, IF amplifier and buffer) on one RF input, with one
210 ohm termination, one bias generator and an lo_input for each path. Its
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
     - RF, shared by both paths, 210 ohm across the pins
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
     - 39.6 to 71.0
     - 38.7 to 62.2
     - 41.3 to 63.0
   * - Wake-up of the slower path (ns)
     - at most 200
     - 39.0
     - 60.5
     - 47.0
   * - Bias start-up after a supply ramp (ns)
     - at most 200
     - 122
     - 165
     - 98
   * - DSB noise figure estimate of each path (dB)
     - at most 15
     - 14.43
     -
     -

The assembled macro alone, with no mismatch, gives 93.0 dB at tt
(signoff/birlo_iq_macro.toml), so the drawn routes take a small part of the
budget. The flat extraction draws the mismatch of its devices in another
order than the six leaves did, so its eight samples are a new draw. On the
leaves of an earlier design, before the assembly, 32 samples at tt and at ss (``make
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

The RF pins are terminated on chip by 210 ohm across them, which sets the
noise figure against the IIP3. A 100 ohm differential source sees the
termination in parallel with the gate networks (section 10).

The IF pins are DC-coupled source followers biased by about 0.8 mA each at
tt. The datasheet figures assume 2 pF between them. A larger load lowers
the IF bandwidth, whose dominant pole is the followers' output resistance
against the load.

The pd pin powers the macro down when high and has a weak pull-up, so an
open pin powers it down too. Wake-up from power-down to within 1 dB of the
final gain takes at most 45.5 ns at the corners of section 4, and 60.5 ns
for both paths of birlo_iq. It is longer at ss and -40 C: birlo takes
55.0 ns at 1.98 V with res and cap high and 80.0 ns at 1.62 V with res and
cap low, and birlo_iq takes 87.5 ns at 1.62 V with res and cap low (design
review section 2.10). The two birlo figures come from ``signoff sim`` of
the function bench on the extracted birlo at those crossings
(signoff/crossings/birlo_crossings.toml, --samples 0, on main at ec07be7,
outside CI). Wake-up was not run at the other crossings, so a receiver
that must settle under every condition of section 3 should allow the
specification's 200 ns, which CI checks at the corners of section 4.

9. Curves
=========

The curves below are made by ``make plots`` (doc/plots.py), which runs
``signoff sim`` with no mismatch into build/plots and names the runs in
each figure. They were drawn on the design of c64e5b9, with the assembled
birlo extracted.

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
     - 69.9 x 71.9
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
(benches/ports.sp) on the assembled birlo at the three corners (a clone of
c64e5b9, runs build/ports/tt, ss_cold and ff_hot). The macro is awake with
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
     - 187.2 - j58.9
     - 202.6 - j72.1
     - 168.9 - j46.2
   * - RF return loss against 100 ohm at 2.40, 2.44 and 2.48 GHz (dB)
     - 8.91, 8.90, 8.89
     - 7.90, 7.89, 7.89
     - 10.35, 10.34, 10.33
   * - LO input impedance at 2.40 GHz (ohm)
     - 49.4 - j1109
     - 45.1 - j1097
     - 54.9 - j1117
   * - IF output impedance, 1 to 40 MHz (ohm)
     - 163.4
     - 183.8
     - 145.9
   * - IF output common mode (V)
     - 0.530
     - 0.454
     - 0.607
   * - 1 / (2 pi Z_IF 2 pF) (MHz)
     - 487
     - 433
     - 546
   * - Output buffer's own bandwidth into 2 pF (MHz)
     - 570
     - 498
     - 645

The RF input is the 210 ohm termination in parallel with the gate networks
of the transconductor, so it sits above 100 ohm, and the return loss is flat
across the band. The LO input is nearly a pure capacitance of about 60 fF,
the 1 pF coupling caps in series with the quad gates. The IF output
impedance is flat from 1 to 40 MHz. Its RC estimate with the 2 pF load lies
13 to 15% under the buffer's own bandwidth (signoff/output_buffer.toml in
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
     - -25.5 to +8.9
     - 1.2
   * - LO at the IF pins, 2.40 GHz bin (mV)
     -
     - at most 0.58
     - 0.07
   * - LO at the RF pins, 2.40 GHz bin (dBm)
     - at most -60
     - -97.0 to -77.6
     - -97.5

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
     - 200.4 x 158.4
     - 31,743
     - signal west to east: R_T at the RF pins, the transconductor turned
       so that its caps face them, the quad on the gm drains under
       lo_input, then if_amplifier with output_buffer below it and the IF
       pins on the east edge. The bias generator sits south-west, with pd
       on the south edge.
   * - birlo_iq
     - 275.9 x 215.4
     - 59,433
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
     - y 109.95 to 111.45, 112.45 to 113.95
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
     - east y 96.25 to 108.85 and 25.50 to 30.90, west y 47.30 to 51.70
   * - birlo
     - vss
     - west, east
     - met5
     - west y 106.95 to 118.95, both edges y 14.40 to 23.90, east y 32.50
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
     - y 202.08 to 203.11, 204.74 to 205.77
   * - birlo_iq
     - ifqp, ifqn
     - east
     - met2
     - y 12.29 to 13.32, 9.63 to 10.66
   * - birlo_iq
     - pd
     - east
     - met3
     - y 107.40 to 108.00
   * - birlo_iq
     - vdd
     - east
     - met5
     - y 177.95 to 193.95 and 21.45 to 37.45
   * - birlo_iq
     - vss
     - west, east
     - met5
     - west y 89.70 to 125.70, east y 98.70 to 116.70, 200.45 to 207.45
       and 7.95 to 14.95

11.1 Supply drop
----------------

vdd and vss reach the blocks on met5 straps over them and met4 or met5
rings at the edge, sized for the drop rather than the current density. The
drops below are computed by the layout scripts from the drawn strap widths
and lengths and the cut counts (``python3 layout/birlo.py`` and
``layout/birlo_iq.py``), with each block's whole current taken at the far
end of its strap. For birlo the currents are the budget of 12 mA split by
block as a tt run of the schematic splits it, with the transconductor at
its ff_hot draw of 4.21 mA, which is above its share (the ff_hot run draws
11.4 mA in all). For birlo_iq they are the block currents of an ff_hot
operating point of the schematic, 22.5 mA in all. Sheet resistances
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
     - 1.55 (if_amplifier)
     - 1.80 (bias_generator)
   * - Worst vss rise at a block
     - 3
     - 0.99 (transconductor)
     - 0.88 (bias_generator)
   * - vss between the bias generator and a mirrored tail
     - 1
     - 0.67 (transconductor)
     - 0.37 (output_buffer)
   * - vdd between the I and Q paths
     -
     -
     - 0.14

At 85 C these become at most 2.11 mV of drop and 0.78 mV of vss
difference. Magic's resistance extraction exits with signal 11 on either
flat macro, so no extracted drop is given, and the row waits in
signoff/pending. The drop inside each leaf is not counted.

.. figure:: figures/birlo.png

   birlo, the assembled macro.

.. figure:: figures/birlo_iq.png

   birlo_iq, the assembled quadrature macro.
