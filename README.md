# Birlo

Birlo is a 2.4 GHz double-balanced downconversion mixer hard macro on SKY130
for a duty-cycled receiver. It converts 2.44 GHz RF to a 40 MHz IF with
11.25 dB of conversion gain at tt (CI run of section 1, assembled macro
extracted), runs from one 1.8 V supply, and has a power-down pin with a
bounded wake-up. birlo_iq is a second macro for image rejection: two signal
paths on one RF input, one input termination and one bias generator, driven
by an I and a Q LO. Both are drawn hard macros. `make layout` builds their GDS and
LEF, `signoff extract signoff/birlo_macro.toml birlo` (or birlo_iq_macro
and birlo_iq) writes the extracted netlist into build/extracted, and the
Verilog-A model and the port figures are in model/ and the datasheet. The datasheet is kept
in doc/.

A degenerated NMOS pair turns the RF voltage into current, an LO switching
quad commutes it into the mixer loads, a Cherry-Hooper IF amplifier lifts it,
and two source followers drive the 2 pF differential IF load. A constant-gm
bias generator sets the transconductor and IF stage-1 currents, so that the
gain rests on resistor ratios over process and temperature, and a V/R current
biases IF stage 2 and the buffer.

```
 rfp/rfn --R_T--||-- transconductor --> lo_quad --> if_amplifier --> output_buffer --> ifp/ifn
                     (gm pair, R_S,       ^         (R_L, stage 1,     (source          (2 pF
                      tail on ngm)        |          stage 2 + R_F)     followers)       diff)
 lop/lon ----------------------||---------+ lo_input (C_c, R_b to vlo)
 pd --> bias_generator (beta multiplier, start-up, V/R branch, replicas vrf/vlo, wake boost)

 birlo_signal = transconductor, lo_quad, if_amplifier, output_buffer
 birlo        = R_T + birlo_signal + bias_generator + lo_input
 birlo_iq     = R_T + 2 x (birlo_signal + lo_input) + one bias_generator
```

## 1. Results

The table below gives the figures of each locked row at the three corners,
from `signoff run signoff/birlo.toml` in the whole .ci/run on a fresh clone
of c64e5b9 (section 5). Each row names the netlist that its bench
simulates. "Macro" is the flat Magic extraction (capacitance only) of the
assembled birlo or birlo_iq. "Core" is the schematic of the birlo_core or
birlo_iq_core level over the six leaves extracted one by one, with no route
capacitance between them. The noise figure is a .noise estimate with the
quad held in each switching state, so it leaves out noise folded from the
LO harmonics. The model rows come from the Verilog-A model, fitted at each
corner from block runs of core netlists.

| Row | Netlist | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Conversion gain, woken from power-down (dB) | macro | >= 8 | 11.27 | 10.85 | 10.58 |
| Conversion gain (dB) | macro | >= 8 | 11.25 | 10.83 | 10.56 |
| IF -3 dB bandwidth (MHz) | macro | >= 150 | 420 | 359 | 478 |
| Input P1dB (dBm) | macro | >= -15 | -9.66 | -12.36 | -7.04 |
| DSB noise figure estimate (dB) | core | <= 15, tt | 14.24 | | |
| Power (mW) | macro | <= 16, tt | 14.63 | | |
| Power-down current (uA) | macro | <= 2, ff_hot | | | 0.264 |
| Wake-up to within 1 dB (ns) | macro | <= 200 | 34.0 | 45.5 | 44.5 |
| Slowest bias start-up (ns) | macro | <= 200 | 91.3 | 119.4 | 76.8 |
| Cherry-Hooper phase margin (deg) | core | >= 45 | 93.8 | 90.3 | 99.3 |
| Model against transistor gain (dB, model) | core | <= 0.5 | 0.015 | 0.003 | 0.014 |
| IIP3 (dBm, model, stretch) | core | >= 0 | -0.66 | -3.18 | 3.02 |

The mismatch rows run 8 fixed-seed samples at tt on the macro. The
conversion gain spans 10.90 to 11.45 dB and P1dB -9.99 to -9.45 dBm. The
stretch row IIP3 is printed and gates nothing. It is missed at tt and
ss_cold, and the model follows the transistors' own two-tone IIP3 within
0.15 dB at every corner.

The project keeps rows of its own, from the design reviews and the
quadrature pair. Their figures, from the same run, are listed below.

| Row | Netlist | Limit | Figure |
|---|---|---|---|
| Model against transistor two-tone IIP3 (dB, model) | core | <= 1 | 0.13 at tt, 0.06 at ss_cold, 0.15 at ff_hot |
| Conversion gain at ff, 85 C, 1.62 V (dB) | macro | >= 9 | 9.17 |
| Conversion gain there, 8 mismatch samples (dB) | macro | >= 9 | 8.96 to 9.28, open (section 6) |
| Worst V_DS - V_DSsat at -13 dBm, ff, 85 C, 1.62 V (mV) | macro | >= 50 | 54.5 |
| Worst V_DS - V_DSsat at -13 dBm (mV) | macro | >= 50 | 59.3 at ss_cold, 99.9 at ff_hot |
| P1dB at ss_cold, 8 mismatch samples (dBm) | macro | >= -13.5 | -12.70 to -12.21 |
| LO at the RF pins, 8 mismatch samples at tt (dBm) | macro | <= -60 | -97.02 to -77.55 |
| Image rejection of birlo_iq, 8 mismatch samples a corner (dB) | macro | >= 30 | 39.6 to 71.0 at tt, 38.7 to 62.2 at ss_cold, 41.3 to 63.0 at ff_hot |
| birlo_iq wake-up, slower path (ns) | macro | <= 200 | 39.0 at tt, 60.5 at ss_cold, 47.0 at ff_hot |
| birlo_iq bias start-up after a supply ramp (ns) | macro | <= 200 | 122.0 at tt, 164.8 at ss_cold, 97.9 at ff_hot |
| DSB noise figure estimate, 1 dB under the specification, tt (dB) | core | <= 14 | 14.24, open (section 6) |
| birlo_iq DSB noise figure estimate, each path, tt (dB) | core | <= 14 | 14.43 and 14.43, open (section 6) |
| Held-state gain over conversion gain, noise testbench, tt | core | >= 0.5 | 1.70 |
| Supply current with pd left open from vdd/2, ff_hot (uA) | macro | <= 2 | 0.316 |
| Largest channel-terminal voltage on the RF and LO devices, ff_hot (V) | macro | <= 1.98 | 1.45 awake, 0.42 powered down |
| res_high_po and res_generic_po noise against 4kT/R | bench | 0.98 to 1.02 | 1.00 and 1.00 |

The noise rows run on the core levels, which carry no route capacitance.
The noise measurement prints the noise factor that each block adds, and
the datasheet, section 4.1, tabulates it. The mismatch samples of the flat
macro are drawn in the order of its extracted devices, so a change of the
layout gives a new draw (design review, section 2.7).

The gate of the quad reaches about 2.3 V above the substrate at ff_hot while
the LO runs, because vlo sits near vdd. That figure is printed as
gate_bulk_v and discussed in the design review (D2).

Both macros and all six leaves are drawn, and each has a configuration of
its own, simulated from its extracted netlist. All eight show zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match
and a passing LEF abstract in the same CI run. The planted layout and
schematic faults of lo_quad, the open follower body of output_buffer, the
mirror slip of bias_generator and the Q LO slip of birlo_iq are caught by
LVS.

| Cell | Size (um) | Row | Limit | Worst of tt, ss_cold, ff_hot |
|---|---|---|---|---|
| birlo | 200.4 x 158.4 | Conversion gain of the extracted macro, tt (dB) | >= 8 | 11.25 |
| birlo_iq | 275.9 x 215.4 | Image rejection of the extracted macro, no mismatch, tt (dB) | >= 40 | 93.0 |
| lo_quad | 23.7 x 7.4 | Switch on-resistance at the LO peak (ohm) | <= 50 | 40.4 |
| if_amplifier | 69.9 x 71.9 | Mixer current to IF pins at 40 MHz (dBohm) | >= 55 | 56.1 |
| if_amplifier | | -3 dB bandwidth of that response (MHz) | >= 200 | 398 |
| transconductor | 76.9 x 68.4 | Differential G_m at 2.44 GHz (mS) | >= 6 | 7.78 |
| lo_input | 61.0 x 48.9 | LO peak at the quad gates, one side (V) | >= 0.35 | 0.357 |
| output_buffer | 68.0 x 22.7 | Gain into 2 pF at 40 MHz (dB) | >= -0.5 | -0.19 |
| output_buffer | | -3 dB bandwidth of that gain (MHz) | >= 450 | 498 |
| bias_generator | 89.8 x 65.6 | Current of 50 ngm units, whole ngm load, after a supply ramp (mA) | 1.3 to 4.4 | 1.62 to 3.83 |
| bias_generator | | Buffer sink current from nif after a supply ramp (mA) | 0.95 to 2.5 | 1.19 to 2.14 |

The supply straps of both macros keep the drop under 3 mV to every block
and the vss difference between the bias generator and its mirrored tails
under 1 mV, computed from the drawn straps (datasheet section 11.1). The
same drop on a resistance extraction is open, because Magic's resistance
extraction of either flat macro exits with signal 11 (section 6). The RF,
LO and IF port figures are in the datasheet, section 10, from `make ports`.

The crossings of the specification's ranges (ss at -40 C and ff at 85 C,
each at both supplies and with both passive corners) and the mismatch runs
at ss_cold and at ff, 85 C, 1.62 V are run by `make crossings` outside CI.
The design review, section 2.10, gives their figures on the final design. The specification asks for no logic, so the project has no OpenROAD
flow. The pd path is transistors inside bias_generator.

![birlo](doc/figures/birlo.png)
![birlo_iq](doc/figures/birlo_iq.png)

The layout pictures of the macros and of the six leaves (doc/figures) are
made by `make figures` (layout/figures.py) from the GDS that layout/build.py
builds. The datasheet curves are made by `make plots` (doc/plots.py) from
runs that it names.

## 2. Use

The main job builds the drawn cells and runs the conversion bench (gain and
power) once at the typical corner, with no mismatch or crossing runs:

    make conversion

On a fresh clone of c05baa3 with an empty HOME, alone on the machine, it
took 57 s of wall time and 58 CPU-seconds (39 CPU-seconds on the faster
machine of the run of bb70d4c; one ngspice run on the extracted birlo,
about a second for the layout, and seconds for Magic's extraction of the
eight cells), and gave 11.26 dB and 14.63 mW. `CORNER=ss_cold` or
`CORNER=ff_hot` runs it at another corner. The
tests run the measurement tests and then `signoff run` on every
configuration in signoff/:

    make test

Any other bench runs at one corner with `make bench BENCH=function
CORNER=ss_cold`. The records below are make targets outside CI, each with
its result in the design review, section 2.

| Target | Runs |
|---|---|
| `make iip3` | transistor two-tone bench at the three corners |
| `make ports` | RF, LO and IF port impedances, RF return loss and IF common mode at the three corners |
| `make image-rejection` | birlo_iq in 32 mismatch samples at tt and ss_cold |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, and mismatch at ss_cold and at ff, 85 C, 1.62 V |
| `make plots` | the datasheet curves |

## 3. Tools

The project needs ngspice, Magic and netgen (which signoff runs for
extraction and LVS), KLayout, the SKY130 PDK under $PDK_ROOT, Python 3 with
numpy, scipy, pytest and the klayout module, OpenVAF for the Verilog-A
model, matplotlib for `make plots` only, and `signoff`, the sign-off tool
that judges every row. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending.
.ci/run installs the Python packages and make and patch where they are
missing, checks that signoff, ngspice, magic, netgen, klayout and openvaf
exist, and calls `make test`, which builds the layout before the sign-off.

## 4. Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a leaf block, birlo.spice with the signal path, core and macro levels, birlo_iq.spice with the quadrature macro |
| benches/ | ngspice testbenches, one a bench of a signoff configuration |
| measure/ | Python measurements that the benches call, with their tests |
| model/ | Verilog-A model and the model bench that fits and runs it |
| layout/ | one klayout.db script a drawn cell on shared primitives (the six leaves, and birlo.py and birlo_iq.py, which place them as instances and print their supply drops), build.py for the GDS and LEF of all, and figures.py for their pictures |
| signoff/ | birlo.toml, one configuration a drawn cell (birlo_macro.toml and birlo_iq_macro.toml for the macros), the copied limits, the pending list, and crossings/ with the configuration of make crossings |
| tests/faults/ | planted faults, applied by `signoff run` to a copy |
| doc/ | datasheet, design review record, design failures, figures and their script |

## 5. CI run times

The CPU time of a whole .ci/run must stay under 9,000 s, so that CI lands
within its 120 minutes on a machine with 2 cores. That budget is unmet on
the machine of the last runs, and listed in signoff/pending. The last whole
run, on a fresh clone of main at c05baa3 with an empty HOME, alone on the
machine with 8 cores and right after `make conversion` on the same clone,
was green and took 39.1 minutes of wall time and 14,587 CPU-seconds
(14,475 s user and 112 s system, from /usr/bin/time -v); a run of e707aa8
the same day took 13,827. Their circuits, benches and configurations are
those of bb70d4c, whose run took 20.5 minutes and 7,711 CPU-seconds (7,628
s user and 83 s system). `make conversion` alone took 58 CPU-seconds
against 39, so one ngspice run alone ran about 1.5 times slower on the
later machine; the rest of the rise was not traced bench by bench. At that
speed, 14,587 CPU-seconds over 2 cores would be 122 minutes, over CI's hard
limit. No bench has been made leaner for it yet.

The first run of the resized design, on c64e5b9, took 10,240
CPU-seconds (37.2 minutes, with four crossing runs beside it), so bb70d4c
made the compression, conversion and function benches leaner (design
review, section 2.6). The figures of section 1 come from the run of
c64e5b9. In the run of bb70d4c the rows of those three benches move by at
most 0.03 dB (the gain at ff, 85 C, 1.62 V reads 9.18 dB and its worst
mismatch sample 8.98 dB), and every other row reads the same.

The table below gives the CPU time of the ngspice runs of each bench in
the run of bb70d4c. It was read from a log of every ngspice process's user
and system time, kept by a wrapper on the path of that run only, and it
leaves out the measurement scripts and the layout tools (about 190 CPU-s in
all).

| Configuration | Bench | Runs | CPU (s) |
|---|---|---|---|
| birlo | quadrature | 3 corners, 8 mismatch samples each | 2,017 |
| birlo | compression | 3 corners, 8 mismatch samples at tt and at ss_cold | 1,463 |
| birlo | model | 3 corners, 7 ngspice runs each | 889 |
| birlo | conversion | 3 corners, ff 1.62 V, 16 mismatch samples | 622 |
| birlo | function_iq | 3 corners | 568 |
| birlo | bandwidth | 3 corners | 476 |
| birlo | function | 3 corners | 377 |
| birlo | startup_iq | 3 corners | 258 |
| birlo | powerdown | ff_hot | 201 |
| birlo | startup | 3 corners | 139 |
| birlo | headroom | ss_cold, ff_hot, ff 1.62 V | 121 |
| birlo | noise_iq | tt | 89 |
| birlo | noise | tt | 83 |
| birlo, faults | noise | tt, two faults | 75 |
| birlo_iq_macro | quadrature | tt | 60 |
| birlo_macro | conversion | tt | 28 |
| birlo | stability | 3 corners | 8 |
| the six leaves | one bench each | 3 corners each | 11 |
| all | | | 7,485 |

## 6. Open rows

Four rows of the project's own stand unmet and are listed in
signoff/pending with their best figures, so `signoff run
signoff/birlo.toml` ends in SIGNOFF OPEN. They keep 1 dB of margin over
the specification's limits (Birlo architecture, section 11.5): the noise
figure estimate of at most 14 dB for birlo (14.24 dB) and for each path of
birlo_iq (14.43 dB), and the gain of at least 9 dB at ff, 85 C, 1.62 V in
its eight mismatch samples (8.96 dB in the worst, 9.17 dB without
mismatch). The lever table and three recorded attempts are in the design
review, section 2.9. Each of the last steps to 1 dB costs transistor IIP3
at ss_cold, which is held at its earlier figure. Every limit of the
specification itself is met.

The stretch row IIP3 on the model is missed at tt (-0.66 dBm) and ss_cold
(-3.18 dBm) and gates nothing. The model follows the transistors' own
two-tone IIP3 within 0.15 dB, so the miss is the circuit's.

signoff/pending also holds the supply drop of the macros on a resistance
extraction, which cannot be run, because Magic's resistance extraction
exits with signal 11 on either flat macro while every leaf extracts alone.
The drops computed from the drawn straps stand in (datasheet section 11.1).
