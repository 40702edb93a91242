.. ----------------------------------------------------------------------------
.. failures.rst   Design failures met and their fixes
.. ----------------------------------------------------------------------------

=======================
Birlo design failures
=======================

1. Circuit
==========

Each failure below names the run that showed it and its view. Notes 1.1 to
1.6 were seen on the schematic of the first cut.

1.1 Front-end gain too low
--------------------------

With 1 mA a side, R_S of 79 ohm and 350 ohm mixer loads, the pins to mixer
output gain was -0.4 dB at tt (conversion), about 3 dB under the budget. The
finite LO slopes cost 0.65 dB and the gm pair gave only 4.75 mS at 2.44 GHz.
The gm pair now runs 1.25 mA a side into 405 ohm loads with lighter
degeneration, which gives about +6 dB from the gates to the mixer output.

1.2 Noise figure estimate of 19.9 dB
------------------------------------

The first full chain read 19.9 dB (noise, tt). Flicker noise of the IF
stage-1 pair (w=16 l=0.15, 2.4 um2) made half of the IF-side noise at 40 MHz,
and the low front-end gain referred the rest to the input at a poor ratio.
Stage 1 now uses w=96 l=0.5 devices and the front end carries more gain.
The estimate is 13.6 dB.

1.3 Gain of 7.3 dB at ff_hot
----------------------------

At ff_hot the constant-gm tail runs 1.56 times typical, the quad is in triode
at the LO peak, and the r_o of the l=0.15 gm pair shunted R_L. The quad also
commutated poorly with 0.37 V of LO and a high V_ov. The gm pair moved to
l=0.25 and the quad to w=40, so the gain at ff_hot is now 9.6 dB
(conversion, ff_hot).

1.4 P1dB under -15 dBm at ss_cold
---------------------------------

At ss_cold the constant-gm tail is 0.6 times typical, so the gm pair's linear
range shrinks with it, and the IF stage 1 and the output swing compressed as
well. The first chains read -15.8 and -16.1 dBm (compression, ss_cold). R_S
went to 40 ohm, stage 1 to 0.45 mA a side, and the followers to
low-threshold devices, which give back about 0.1 V of swing at ss_cold. P1dB
at ss_cold is now -13.95 dBm. A larger R_T would lose more P1dB there, as
the termination sweep in the design review shows.

1.5 Saturation margin under 50 mV
---------------------------------

The first headroom run gave the gm pair 19 mV at the LO crossing at ss_cold
and the IF stage-1 tail 20 mV at ff_hot (headroom). The vlo replica drop was
raised to 0.66 V at tt, the vrf replica resized to the gm device, and stage 1
widened so that R_S1 could shrink. Split stage-1 tails with one resistor
between the sources fixed the tail too, but their current noise added 1.3 dB
to the noise figure, so they were not kept. The worst margin is now 68.5 mV
at ss_cold.

1.6 Stability loop without a crossing
-------------------------------------

An early if_amplifier sizing with R_F of 4.6 kohm had a differential loop
gain of only 0.13 dB at ff_hot, so the loop had no 0 dB crossing and no phase
margin could be measured. R_F and the stage-1 degeneration were lowered, and
the loop gain is now 7.0 to 7.8 dB with 88 to 92 degrees of margin
(stability).

1.7 Gain under 8 dB at ff, 85 C and 1.62 V
-------------------------------------------

At the crossing of the fast process, 85 C and 1.62 V the first cut gave
7.30 dB (conversion, ff_hot with vdd at 1.62 V, schematic). The mixer loads
drop 0.61 V there, the vlo replica PMOS was in triode and clamped vlo near
vdd, and the gm pair and the IF stage-1 tail were out of saturation at
-13 dBm. The quad and both IF pairs became low-threshold devices, the gm tail
and its reference were widened for a lower V_DSsat, and R_F went from 1.55 to
2.0 kohm. In the final CI run, with the drawn cells extracted, the gain
there is 9.57 dB and the worst saturation margin 61.3 mV.

1.8 vlo replica clamped at low supply
-------------------------------------

The fresh review of the mend showed that the PMOS of the vlo replica still
had to sit within 0.2 V of vdd at ff, 85 C and 1.62 V, so it stayed in triode
and vlo followed the supply instead of the mixer output. vlo now comes from a
load replica: one ngm unit through R_rep from vdd, which holds vlo 0.15 to
0.21 V under vdd at every corner (scratch .op runs of the schematic) and
pulls it to vdd in power-down without a switch.

1.9 Buffer sink out of saturation at ss_cold
--------------------------------------------

With R_F at 2.0 kohm the output swing at -13 dBm grew, and the buffer sinks
kept only 12 mV at ss_cold (headroom, schematic). R_D2 went from 616 to
553 ohm, which lifts the stage-2 output and the IF pins by about 50 mV. The
sinks keep 71 mV (headroom, ss_cold, schematic).

1.10 P1dB margin at ss_cold
---------------------------

The higher gain left P1dB at ss_cold 0.15 dB over the limit (compression,
schematic). R_T went from 270 to 200 ohm, which puts less of the available
power on the pins and brings P1dB to -14.3 dBm, for 0.3 dB more noise figure.

1.11 Image rejection at ss_cold
-------------------------------

The quadrature pair first gave an image rejection of 20.9 dB at ss_cold in
the worst of eight mismatch samples, with 0.58 dB and 9.5 degrees of I/Q
imbalance (quadrature, ss_cold, lo_quad and if_amplifier extracted). The
imbalance is already at the mixer outputs, while the LO at the two quads is
within 0.01 degree of quadrature. Each macro has its own bias generator, and
in that sample their vrf differed by 51 mV and their pbias by 14 mV, which
moved the transconductor tail current, its V_DS and the quad operating
point of one macro against the other. Four attempts were recorded, each
with eight samples at ss_cold on a scratch copy:

#. Beta-multiplier NMOS at l=2 (16 times the area): 23.4 dB, no gain.
#. The same NMOS with the PMOS core and mirrors at l=1 (four times the
   area): 30.5 dB, met, but the IF stage-1 tail kept only 39 mV at ff,
   85 C, 1.62 V and -13 dBm against the 50 mV row, so it was not kept.
#. Beta-multiplier NMOS at l=1, PMOS core and mirrors at l=1, a core kick
   four times wider so that the start-up stays at 141 ns, and the vrf
   replica re-centred: 28.4 dB, two samples under 30 dB, every other row
   met. This is the design as built.
#. PMOS core and mirrors at l=1 alone: 22.6 dB.

The remaining imbalance came from bias devices that each macro had on its
own. birlo_iq now holds two signal paths on one bias generator (birlo_signal
and one bias_generator, with one R_T), which takes that term out. Eight
samples then gave 32.1 dB at ss_cold (quadrature, ss_cold, signoff sim on a
scratch copy, lo_quad and if_amplifier extracted), and the row is met at
every corner.

1.12 Pair start-up after a supply ramp
--------------------------------------

With the shared generator, the bias start-up of birlo_iq after a supply ramp
took 231 ns at ss_cold (startup_iq, signoff sim, schematic bias generator).
A ramp with pd low gives no wake boost, so vrf charged the 8 pF of the two
paths' gm coupling caps from 0 V through the 100 uA of a two-unit replica.
The vrf replica now has four units (PMOS w=160, diode w=12.8, each resistor
two 2.85 um strips in parallel, switch w=4), and the figure is 141 ns.

1.13 Wake-up stall after the larger replica
-------------------------------------------

With the four-unit replica every wake-up at ss_cold settled late: the core
current in 145 to 155 ns and the tail current in 171 to 192 ns (startup and
startup_iq, ss_cold). pbias now carries 320 um of l=1 PMOS gate instead of
240 um, so the 6 ns core kick left pbias at 0.64 to 0.70 V with the core at
under 1 uA, and the core only started when the slow start-up pull-up raised
kick about 100 ns later. The core kick went from w=2 to w=4, and the
wake-up intervals now settle in 48 to 53 ns. A kick of w=8 overshot the tail
current to 3.0 mA against 1.38 mA final and settled later.

1.14 P1dB at ss_cold under the -13.5 dBm project row
----------------------------------------------------

P1dB at ss_cold was -14.27 dBm (-14.42 dBm in the worst of eight samples).
Split runs of the compression deck at ss_cold put 0.78 dB of the deviation at
-12 dBm at the mixer nodes, 0.29 dB in stage 1 and 0.59 dB in stage 2, which
ran out of current at about 525 mV differential at its output. Of the
3.1 dB of gain between ss_cold and ff, 85 C, 1.62 V, 1.9 dB came from the IF
chain. The attempts, each a split run at ss_cold with the IF amplifier as a
schematic, are listed below.

#. R_D2 raised to 656 ohm for more stage-2 swing: -14.11 dBm.
#. Stage-1 tail current raised by a third with R_1 scaled down: -14.25 dBm.
#. R_L lowered to 352 ohm: -13.97 dBm for 0.44 dB of gain at ff, 85 C,
   1.62 V, the best single lever, but R_L lower still costs noise figure
   (14.27 dB at 348 ohm with R_D2 at 656 ohm).
#. R_L at 348 ohm, followers twice as wide and the stage-2 tail at 48 units
   (2.4 mA): -13.17 dBm. This is the design as built, with R_D2 back at
   553 ohm (1.15).

The row is met in every sample. The largest remaining term is now the
transconductor's own compression, about 0.6 dB at -13.5 dBm.

1.15 Buffer sinks out of saturation with R_D2 at 656 ohm
--------------------------------------------------------

Raising R_D2 to 656 ohm lowered the stage-2 output and the IF pins with it,
and the sink margin fell to 30 mV at ss_cold (headroom, ss_cold), because the
followers' V_GS is about 0.70 V there. Doubling the followers' width gave it
back, but the stage-2 tail at 2.4 mA then raised the R_D2 drop again and the
sink margin fell to -5.8 mV. R_D2 went back to 553 ohm, which costs 0.01 dB
of P1dB, and the worst margin is 60.2 mV (gm tail, ss_cold).

1.16 IF stage 1 out of saturation at ff, 85 C, 1.98 V, res high
---------------------------------------------------------------

The crossing runs on the design with R_L at 348 ohm gave -9.1 mV of
saturation margin on the stage-1 input pair at ff, 85 C, 1.98 V with res and
cap high (headroom, make crossings, schematic leaves with lo_quad and
if_amplifier extracted), against 66.6 mV at 1.62 V. The stage-1 V_DS is
I_L R_L - I_1 R_1 + V_GS1. The constant-gm drop I_L R_L is least with res
high at ff, the supply-tracking drop I_1 R_1 is largest at 1.98 V, and the
lower R_L had taken about 0.1 V off the first term. A lower R_S1 was tried
and read 44.6 mV, because the higher stage-1 gain swings further. R_1 went
from 1.47 to 1.25 kohm, which puts d1 about 0.1 V over outp and gives
65.7 mV there, for 0.35 dB of gain at ff, 85 C, 1.62 V (8.86 dB) and a
P1dB at ss_cold 0.06 dB better.

2. Benches
==========

2.1 Held-state conversion gain read low
---------------------------------------

The noise testbench first drove the quad gates straight from vlo through
50 ohm in its transient too, with the LO pins of lo_input grounded through
50 ohm. The coupling caps then loaded the gates and the conversion gain read
about 0.8 dB under the conversion bench. The transient now runs the real LO
path through lo_input with the gate drives opened (1 Gohm), and the drives
close to 50 ohm only for the held states.

2.2 Start-up figure timed the supply ramp
-----------------------------------------

With a 1 us supply ramp the start-up figure counted from the 50% point of
the supply and timed the ramp itself, because nif follows vdd. The ramp is
now 100 ns. Trapezoidal integration also made the supply sense current ring
by 5% at ff_hot, so the deck uses Gear integration.

2.3 Start-up bench with stand-in loads
--------------------------------------

The start-up bench loaded the bias generator with copies of the tail devices
held at fixed drain voltages, so it never saw that the transconductor tail
depends on vrf. With the whole macro as load, the tail current after a
supply ramp settled in 233 ns at ss_cold, because the one-unit vrf replica
had to charge the 4 pF of the gm coupling caps from 0 V. The vrf replica now
carries two units, and the figure is 141.5 ns in the final CI run.

2.4 Probes by device name
-------------------------

The headroom bench read V_DS and V_DSsat of each device by its instance name,
and the stability bench opened the R_F links by theirs. Extraction renumbers
the devices of a drawn cell, so neither would have run on the drawn core. The
headroom bench now copies each device and drives the copy from the real nets
through unity buffers, and the R_F links moved out of if_amplifier into
birlo_core, which is not drawn.

2.5 Model fit from a held quad
------------------------------

The model bench first took the IF transimpedance from an AC run with the
quad held in one switching state. The held quad's ON switch sits in triode
and shows the gm pair's r_o to the mixer nodes, so the transimpedance read
6% low at ff_hot and the model missed the transistors by 0.51 dB (model,
ff_hot, drawn cells extracted). A 40 MHz current injected into the mixer
nodes with the LO running read lower still, because part of it flows back
into the switching quad. The bench now takes the transimpedance from the
front-end run itself, as the IF output over the net current that the quad
delivers into the mixer loads, and the AC run gives only the pole shape.
The model then agrees within 0.02 dB at every corner.

2.6 Model IIP3 from one-tone fits
---------------------------------

The first IF-chain cubic term was fitted from one-tone compression at two
levels, as was the transconductor's. The model then read -0.04 dBm IIP3 at
tt against -1.59 dBm on the transistors (model, tt). One-tone compression put
the gm pair's intercept 1.2 dB and the IF chain's 2.0 dB higher than their
two-tone products show. Both cubic terms are now fitted from two-tone
products at the levels of the two-tone bench, and the model agrees within
0.21 dB at every corner.

2.7 IF-chain level step inside the first window
-----------------------------------------------

In the IF-chain fit the step to the second level started 1 ns before the
first window ended. At ff_hot the products then rose at 1.71 dB/dB and the
bench failed, and at tt the cubic term read 15% high, for a 0.57 dB model
error (model). The step now starts at the end of the window.

2.8 Hand runs without the start-up file
---------------------------------------

A deck run by hand outside signoff first missed the .spiceinit of the run
folder (numdgt and ngbehavior), and the two-tone IIP3 read -1.86 instead of
-1.50 dBm at tt. Decks run by hand point SPICE_USERINIT_DIR at a run folder's
spice/ folder.

3. Layout
=========

Each note below names the check of the cell's own configuration that
showed it (``signoff run signoff/CELL.toml``) or the drawing step where it
was found.

3.1 Unequal drain diffusion on the gm pair
------------------------------------------

The first transconductor drawing passed sign-off with the gm pair as ABA:
xm1 split five and five at the ends and xm2 ten in the centre. Odd groups
leave a dummy on a drain, so outp had eight drain strips against five on
outn and the outputs carried unequal junction capacitance. The pair is now
ABBA in four groups of five fingers with a dummy at both ends of every
group, which gives each output eight strips, for 0.12 dB of conversion gain
at tt (conversion_once, tt, transconductor extracted).

3.2 A finger between two drain strips read as a real device
-----------------------------------------------------------

gates_between gives a finger between two drain strips the drain's gate, so
the end finger between two outp strips of the gm pair would have become a
real device. The pair's gate list is written out in layout/transconductor.py.
This was found while drawing, before any run.

3.3 G_m limit that let a lost finger group pass
-----------------------------------------------

The first G_m limit of 5.5 mS (15% under the schematic) passed an xm1 with
half its fingers, which read 5.8 mS at ss_cold in a scratch run of the
schematic, because the degeneration holds G_m. The limit is 6.0 mS, which
still keeps 6% under the extracted 6.39 mS at ss_cold.

3.4 Gate contact on a single short finger
-----------------------------------------

The nfet Row draws a gate bar only as wide as its fingers, so a single
0.15 um finger of the bias generator could not enclose its 0.17 um licon.
widen_gate widens the poly, li and m1 of a short bar to 1.4 um.

3.5 Risers in the bias generator's channel
------------------------------------------

In the bias generator the resistor and MIM risers crossed the NMOS line at
fixed places and left no room for the gate stacks of single-finger devices,
and a PMOS gate riser coming down met an NMOS gate riser going up at the
same x (sleep against pd_b, then pd against sleep). Resistor and MIM
connections moved to m4, the channel lines are ordered by the side that
reaches them most, and a riser that finds no room is placed first on the
next pass. The vrf replica row had no room for separate gate, drain and
source risers, so each diode-connected device joins its gate bar to its
drain track with one riser.

3.6 First DRC of the bias generator
-----------------------------------

The first KLayout DRC run of bias_generator reported three kinds of fault:
p+ implant of the resistor banks 0.265 um from the tap strip above and
0.35 um between banks (0.38 um required), overlapping risers of one net
whose via2 cuts merged into oversize cuts (via2.1a, via2.2, m3.2), and m3
pads under the minimum width and area (m3.4, m3.6). The tap strip was
raised, the banks spread 1 um apart, risers of one net are kept apart like
any others, and the pads were enlarged.

3.7 Ideal current sinks in the lo_input bench
---------------------------------------------

The first LO swing bench fed the quad sources from ideal 1 mA sinks in
place of the transconductor. The bench now places the real transconductor
under the quad, biased from the bias generator with its RF pins on 50 ohm,
and the swing at ff_hot reads 0.359 V against 0.362 V with the sinks
(lo_swing, lo_input extracted).

3.8 Six extracted leaves in the macro's rows
--------------------------------------------

With the layout keys of all six leaves in signoff/birlo.toml, one
``signoff run`` on a scratch copy took 17,250 CPU-seconds, three times the
run with two extracted leaves and almost twice the 9,000 that CI allows.
The extracted netlists hold 494 MOS fingers in birlo against 55 MOS
instances in the schematics, and every bench kept the settling windows of
the schematic design (100 ns before each measurement window). Runs from
t = 0 showed the conversion gain settled to 0.001 dB by 25 ns and each
compression step settled within 5 ns, so the benches now settle for 30 ns
(20 ns and 10 ns a step in compression), read one 25 ns common period,
save only the nodes that they read, and the start-up bench runs the 4.4 us
schedule of the quadrature pair's. The time steps are unchanged.

The conversion gain fell 0.5 dB at tt (11.15 dB), nearly all of it from the
extracted transconductor. Every gain row keeps its margin, the least being
gain_mismatch_ff_1v62. Both planted circuit faults patched the
transconductor's schematic, which the rows no longer simulate, so they were
replaced by two slips in the signal path level of circuits/birlo.spice,
which stays a schematic (a quad gate net and the transconductor's bias pin
order).

3.9 I/Q gain mismatch from small resistors
------------------------------------------

In the same run image_rejection fell to 27.4 dB in sample 3 at every
corner, from 0.74 dB of gain mismatch between the paths. Sample 3 was rerun
with the kit's mismatch constants set to zero one family at a time. The
MOS threshold mismatch moved the imbalance by under 0.01 dB, the
res_generic_po mismatch took it from 0.67 to 0.40 dB and the res_high_po
mismatch to 0.28 dB. R_S (res_generic_po, 2 x 1.6 um) has 6.7% of
mismatch sigma, and R_S1, R_L and R_F were drawn at narrow widths where the
head resistance, matched to 6.3%/sqrt(w), is a large part of the value. R_S
is now 13 x 10.65 um, R_S1 and R_L 5.73 um wide and R_F 2.85 um wide, each
at its old value. In the next sign-off run sample 3 had 0.11 dB of
imbalance (43.8 dB at tt), and the worst of 24 samples was 41.6 dB. The
if_amplifier grew 11 um in width and 9 um in height for it.

3.10 Q path settling in the quadrature benches
----------------------------------------------

The Q LO started at its 90 degree phase, so the operating point held
0.4 V of LO offset across the Q coupling caps, and the Q gain took 50 ns
to settle where the I gain took 25 ns. The Q sources now start late by
3/4 and 1/4 of an LO period at zero, so that both paths settle alike.

4. Assembled macros
===================

4.1 A planted slip that the noise row could not catch
-----------------------------------------------------

Once birlo and birlo_iq are listed as drawn cells, the two circuit faults
no longer reach the gain rows, so they were aimed at the noise testbench,
which keeps the signal path level as a schematic. The transconductor's
swapped bias pins raise the noise figure estimate to 17.1 dB at tt (signoff
sim of the noise bench on a patched scratch copy, six extracted leaves) and
are caught by the noise row. The quad gate slip leaves neither held state with
gain, and the noise measurement then stopped with an error, which a fault
run counts as no catch (signoff run --only faults on a scratch copy). The
measurement now prints the smaller held-state gain over the conversion
gain as held_ratio, negative where the two states share a sign, and gives
no noise figure below 0.5. The row noise_held_state (at least 0.5 at tt)
reads 1.68 at tt in the CI run of d3b1551 (core levels over the six
extracted leaves), and -0.03 with the slip, which it catches.

4.2 R_T too short for Magic's DRC
---------------------------------

R_T was res_high_po at 2.85 by 0.5 um. Drawn to the schematic in either
macro, Magic's full rules flagged P+ poly.1a (xhrpoly width under 0.35 um),
because Magic takes 0.08 um off each end of the body before it checks.
KLayout's deck passed it. Drawn at 0.51 um the DRC passes, but LVS then
fails on the length. The schematic now gives 0.51 um in circuits/birlo.spice
and circuits/birlo_iq.spice, about 1 ohm more, and both macros draw it so.

4.3 I and Q parasitics from an unlike bias generator
----------------------------------------------------

The first extraction of birlo_iq gave the I and Q copies of srcn, gaten
and the mixer nets up to 0.35 fF apart, although every Q route is the
mirror of its I route. The bias generator sits on the axis, and its north
and south halves are not alike, so the quads within Magic's coupling range
of it saw different neighbours. The quads now sit more than 8 um from the
generator, and the generator's vdd stub on met5, which the I mixer lines
pass under, has an unconnected mirror copy on the Q side. In the CI run
of d3b1551 the I and Q copies of srcp, srcn, the gate nets and the mixer
nets extract equal to 0.01 fF (59.34, 58.60, 70.77, 73.06, 87.70 and
85.43 fF).

4.4 Resistance extraction of the macros
---------------------------------------

The supply drop was to be checked on a resistance extraction of each macro
at ff, 85 C. Magic's resistance extraction exits with signal 11 on the flat
birlo and birlo_iq, while each of the six leaves extracts alone. The drop
row waits in signoff/pending as a tool fault, and the drops computed from
the drawn straps stand in (datasheet section 11).

4.5 Unequal halves in birlo
---------------------------

In birlo the routes of each differential pair are drawn at equal lengths,
but not as exact mirror images, because the leaves' own pins are not placed
symmetrically about one axis (the transconductor is turned, and lo_input's
gate pins and the quad's gate straps lie on opposite sides). The extraction
of birlo in the CI run of d3b1551 gives srcp and srcn 62.8 and 61.2 fF,
mixp and mixn 84.8 and 82.2 fF, and ampp and ampn 78.0 and 80.9 fF. A comparison
with the same nets in the leaves' own extractions, made on the layout just
before R_T grew to 0.51 um, put the routes' share at 8.4 and 7.5, 11.1 and
10.5, and 12.5 and 15.7 fF. birlo_iq, whose Q half is the mirror of its
I half, extracts its I and Q copies equal. After the macros were re-fitted to the
resized leaves of c64e5b9, the same comparison (made with R_T still at
0.71 um, which does not touch these nets) gives 9.1 and 8.1, 11.2 and 10.7,
and 13.4 and 14.2 fF, the srcp line being longer because it now keeps
Magic's capm spacing from the rfp plate.

5. Noise and gain margins
=========================

5.1 Macro routes tied to leaf coordinates
-----------------------------------------

Both macros landed on the leaves at coordinates copied from the leaves'
drawings. Once the transconductor's gm pair grew and its R_S shrank, the
srcp via2 cuts of birlo fell on the sp track and on outp, so the drawn
macro would have shorted outp to sp, and the vrf stack landed on the R_B
bodies. The grown if_amplifier also overlapped lo_input. Both macros were
re-fitted, and their landings are now read from the leaves' pins, outlines
and size constants wherever that was simple, so a later change of a leaf's
size moves them with it. DRC and LVS of both macros in CI cover it.

5.2 IIP3 at ss_cold lower on the extracted leaves than in the search
--------------------------------------------------------------------

The sizes were chosen on the schematic, where the transconductor's 110 um
pair and the 240 um stage-1 pair gave 0.17 dB more IIP3 at ss_cold than
the earlier design. On the six extracted leaves, with the core levels as
schematics (``signoff sim`` runs of the two-tone bench on a scratch copy
before c64e5b9, not kept), the same sizes gave
-3.38 dBm, 0.1 dB under the -3.28 dBm of the earlier design, because the
extraction now lowers the IIP3 at ss_cold less than it did before. R_T was
taken down from 224 to 210 ohm, which gives -3.22 dBm on the extracted
leaves for 0.16 dB of noise figure.
