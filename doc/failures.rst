.. ----------------------------------------------------------------------------
.. failures.rst   Design failures met and their fixes
.. ----------------------------------------------------------------------------

=======================
Birlo design failures
=======================

1. Circuit
==========

Each failure below was seen in a simulation of the schematic, with the
signoff sim runs of the bench named. Figures are from the schematic.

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
