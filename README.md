# Birlo

Birlo is a 2.4 GHz double-balanced downconversion mixer hard macro on SKY130
for a duty-cycled receiver. It converts 2.44 GHz RF to a 40 MHz IF with
11.15 dB of conversion gain at tt (CI run of section 1, all six leaf
cells extracted), runs from one 1.8 V supply, and has a power-down pin with a
bounded wake-up. birlo_iq is a second macro for image rejection: two signal
paths on one RF input, one input termination and one bias generator, driven
by an I and a Q LO. The datasheet is kept in doc/.

A degenerated NMOS pair turns the RF voltage into current, an LO switching
quad commutes it into the mixer loads, a Cherry-Hooper IF amplifier lifts it,
and two source followers drive the 2 pF differential IF load. A constant-gm
bias generator sets the transconductor current, so that the gain holds over
process and temperature, and a V/R current biases the IF stages.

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
of section 5.
All six leaf cells are simulated from their drawn layouts, extracted by
Magic with capacitance only. The levels of birlo.spice and birlo_iq.spice
(R_T and the wires between the blocks) are schematics with estimated wire
loads until the macro is assembled. The noise figure is a .noise estimate with the
quad held in each switching state, so it leaves out noise folded from the LO
harmonics. The model rows come from the Verilog-A model, fitted at each
corner from block runs of the same netlists.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain, woken from power-down (dB) | >= 8 | 11.17 | 11.08 | 10.25 |
| Conversion gain (dB) | >= 8 | 11.15 | 11.07 | 10.23 |
| IF -3 dB bandwidth (MHz) | >= 150 | 416 | 352 | 474 |
| Input P1dB (dBm) | >= -15 | -9.84 | -12.55 | -7.15 |
| DSB noise figure estimate (dB) | <= 15, tt | 14.65 | | |
| Power (mW) | <= 16, tt | 14.16 | | |
| Power-down current (uA) | <= 2, ff_hot | | | 0.258 |
| Wake-up to within 1 dB (ns) | <= 200 | 32.5 | 38.0 | 43.5 |
| Slowest bias start-up (ns) | <= 200 | 90.6 | 118.4 | 75.8 |
| Cherry-Hooper phase margin (deg) | >= 45 | 93.5 | 90.1 | 98.8 |
| Model against transistor gain (dB, model) | <= 0.5 | 0.016 | 0.004 | 0.017 |
| IIP3 (dBm, model, stretch) | >= 0 | -0.93 | -3.20 | 2.80 |

The mismatch rows run 8 fixed-seed samples at tt. The conversion gain spans
10.91 to 11.28 dB and P1dB -9.88 to -9.67 dBm. The stretch row IIP3 is
printed and gates nothing. It is missed at tt and ss_cold. The model now
carries a cubic term for the IF amplifier and buffer as well as the
transconductor's, and the model bench runs the transistor two-tone itself,
which gives -0.74, -3.28 and +2.69 dBm at tt, ss_cold and ff_hot.

The project keeps rows of its own, from the design review and the
quadrature pair. Their figures, from the same run, are listed below.

| Row | Limit | Figure |
|---|---|---|
| Model against transistor two-tone IIP3 (dB, model) | <= 1 | 0.20 at tt, 0.08 at ss_cold, 0.11 at ff_hot |
| Conversion gain at ff, 85 C, 1.62 V (dB) | >= 8 | 8.36 |
| Conversion gain there, 8 mismatch samples (dB) | >= 8 | 8.31 to 8.37 |
| Worst V_DS - V_DSsat at -13 dBm, ff, 85 C, 1.62 V (mV) | >= 50 | 81.1 |
| Worst V_DS - V_DSsat at -13 dBm (mV) | >= 50 | 58.0 at ss_cold, 98.1 at ff_hot |
| P1dB at ss_cold, 8 mismatch samples (dBm) | >= -13.5 | -12.58 to -12.37 |
| Image rejection of birlo_iq, 8 mismatch samples a corner (dB) | >= 30 | 42.4 to 52.7 at tt, 41.6 to 52.5 at ss_cold, 43.1 to 66.9 at ff_hot |
| birlo_iq wake-up, slower path (ns) | <= 200 | 35.0 at tt, 48.5 at ss_cold, 46.0 at ff_hot |
| birlo_iq bias start-up after a supply ramp (ns) | <= 200 | 120.5 at tt, 162.4 at ss_cold, 96.2 at ff_hot |
| birlo_iq DSB noise figure estimate, each path, tt (dB) | <= 15 | 14.80 and 14.80 |
| Supply current with pd left open from vdd/2, ff_hot (uA) | <= 2 | 0.321 |
| Largest channel-terminal voltage on the RF and LO devices, ff_hot (V) | <= 1.98 | 1.46 awake, 0.41 powered down |
| res_high_po and res_generic_po noise against 4kT/R | 0.98 to 1.02 | 1.00 and 1.00 |

The gate of the quad reaches about 2.3 V above the substrate at ff_hot while
the LO runs, because vlo sits near vdd. That figure is printed as
gate_bulk_v and discussed in the design review (D2).

Every leaf is drawn, and each has a configuration of its own with one bench
on that cell, simulated from its extracted netlist. All six show zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match
and a passing LEF abstract in the same CI run. The planted layout and
schematic faults of lo_quad, the open follower body of output_buffer and
the mirror slip of bias_generator are caught by LVS. All six are extracted
in every row of signoff/birlo.toml.

| Cell | Size (um) | Row | Limit | Worst of tt, ss_cold, ff_hot |
|---|---|---|---|---|
| lo_quad | 23.7 x 7.4 | Switch on-resistance at the LO peak (ohm) | <= 50 | 40.4 |
| if_amplifier | 68.3 x 65.2 | Mixer current to IF pins at 40 MHz (dBohm) | >= 55 | 57.3 |
| if_amplifier | | -3 dB bandwidth of that response (MHz) | >= 200 | 390 |
| transconductor | 76.9 x 68.4 | Differential G_m at 2.44 GHz (mS) | >= 6 | 6.41 |
| lo_input | 61.0 x 48.9 | LO peak at the quad gates, one side (V) | >= 0.35 | 0.359 |
| output_buffer | 68.0 x 22.7 | Gain into 2 pF at 40 MHz (dB) | >= -0.5 | -0.20 |
| output_buffer | | -3 dB bandwidth of that gain (MHz) | >= 450 | 505 |
| bias_generator | 89.8 x 65.6 | gm tail current from ngm after a supply ramp (mA) | 1.3 to 4.4 | 1.62 to 3.83 |
| bias_generator | | Buffer sink current from nif after a supply ramp (mA) | 0.95 to 2.5 | 1.19 to 2.14 |

The crossings of the specification's ranges (ss at -40 C and ff at 85 C,
each at both supplies and with both passive corners) and the mismatch runs
at ss_cold and at ff, 85 C, 1.62 V are run by `make crossings` outside CI.
The design review, section 2, gives their figures, on all six leaves
extracted. The specification asks for no logic, so the project has no OpenROAD
flow. The pd path is transistors inside bias_generator.

![lo_quad](doc/figures/lo_quad.png)
![if_amplifier](doc/figures/if_amplifier.png)
![transconductor](doc/figures/transconductor.png)
![lo_input](doc/figures/lo_input.png)
![output_buffer](doc/figures/output_buffer.png)
![bias_generator](doc/figures/bias_generator.png)

The layout pictures are made by `make figures` (layout/figures.py) from
the GDS that layout/build.py builds. The datasheet curves are made by
`make plots` (doc/plots.py) from runs that it names.

## 2. Use

The main job builds the drawn cells and runs the conversion bench (gain and
power) once at the typical corner, with no mismatch or crossing runs:

    make conversion

On a fresh clone of 766f488 it took 44 s, and 67 s on a fresh clone of 651ae01 while the machine ran slower (one ngspice run, and under a second for the
layout). `CORNER=ss_cold` or `CORNER=ff_hot` runs it at another corner. The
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
| layout/ | one klayout.db script a drawn cell on shared primitives, build.py for the GDS and LEF of all, and figures.py for their pictures |
| signoff/ | birlo.toml, one configuration a drawn cell, the copied limits, the pending list, and crossings/ with the configuration of make crossings |
| tests/faults/ | planted faults, applied by `signoff run` to a copy |
| doc/ | datasheet, design review record, design failures, figures and their script |

## 5. CI run times

A whole .ci/run on a fresh clone of main at 766f488, alone on the machine
with 8 cores, took 15.4 minutes of wall time and 6,556 CPU-seconds (6,497 s
user and 58 s system), with all six leaves extracted in every row. The CPU
time must stay under 9,000 s, so that CI lands within its 120 minutes on a
machine with 2 cores. It spent 23 s on the measurement tests, 815 s on the
spec check of signoff/birlo.toml, 49 s on its two planted faults, and under
20 s on each drawn cell's configuration (DRC, LVS, extraction, LEF, its own
bench and its faults). The benches settle for 30 ns before a 25 ns
measurement window and save only the nodes that they read, which paid for
the extracted netlists (failures, section 3.8). A second whole run, on a
fresh clone of 6b66414, which changed only documents, doc/plots.py and
signoff/pending, gave the same figures and took 19.1 minutes and 8,107
CPU-seconds (8,044 s user and 64 s system). Its measurement tests took
31 s against 23 s, so the machine ran about a third slower in that run,
and the margin under 9,000 CPU-seconds is thin on a slow machine. The
table below gives the
wall time of each bench run of signoff/birlo.toml in that run, read from
the file times of its run folder, with up to 8 runs in parallel.

| Bench | Runs | Wall time per run (s) |
|---|---|---|
| conversion | 3 corners, ff 1.62 V, 16 mismatch samples | 35 to 63 |
| compression | 3 corners, 8 mismatch samples at tt and at ss_cold | 77 to 99 |
| bandwidth | 3 corners | 175 to 182 |
| function | 3 corners | 98 to 106 |
| function_iq | 3 corners | 103 to 109 |
| noise | tt | 42 |
| noise_iq | tt | 44 |
| powerdown | ff_hot | 194 |
| startup | 3 corners | 60 to 61 |
| startup_iq | 3 corners | 101 to 114 |
| stability | 3 corners | 2 to 4 |
| headroom | ss_cold, ff_hot, ff 1.62 V | 42 to 44 |
| quadrature | 3 corners, 8 mismatch samples each | 35 to 44 |
| model | 3 corners | 233 to 242 |

## 6. Open rows

No row of the sign-off stands unmet. The stretch row IIP3 on the model is
missed at tt (-0.93 dBm) and ss_cold (-3.20 dBm) and gates nothing. The
model follows the transistors' own two-tone IIP3 within 0.20 dB, so the
miss is the circuit's.

birlo and birlo_iq have no assembled layout, so R_T and the wires between
blocks are estimated. signoff/pending lists this under a key of its own.
Every crossing of `make crossings` on the six extracted leaves meets its
limit (design review, section 2.2). The
32-sample record of the image rejection on the current design has no sample
under 30 dB (41.4 dB worst at tt, 41.3 dB at ss_cold, design review
section 2.4).
