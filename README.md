# Birlo

Birlo is a 2.4 GHz double-balanced downconversion mixer hard macro on SKY130
for a duty-cycled receiver. It converts 2.44 GHz RF to a 40 MHz IF with
12.86 dB of conversion gain at tt (CI run of section 1, drawn core
extracted), runs from one 1.8 V supply, and has a power-down pin with a
bounded wake-up. Its datasheet is kept in doc/.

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
```

## 1. Results

The table below gives the figures of each locked row at the three corners,
from `signoff run signoff/birlo.toml` in a whole .ci/run on a fresh clone.
lo_quad and if_amplifier are simulated from their drawn layouts, extracted
by Magic with capacitance only. The transconductor, lo_input,
output_buffer, bias_generator and the two levels of birlo.spice are
simulated from their schematics, with estimated wire loads. signoff's own
table marks these rows "on the schematic", because part of each netlist is
schematic. The noise figure is a .noise estimate with the quad held in each
switching state, so it leaves out noise folded from the LO harmonics. The
model rows come from the Verilog-A model, fitted at each corner from block
runs of the same netlists.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain, woken from power-down (dB) | >= 8 | 12.88 | 12.78 | 11.54 |
| Conversion gain (dB) | >= 8 | 12.86 | 12.76 | 11.52 |
| IF -3 dB bandwidth (MHz) | >= 150 | 329 | 299 | 365 |
| Input P1dB (dBm) | >= -15 | -11.38 | -14.27 | -8.74 |
| DSB noise figure estimate (dB) | <= 15, tt | 13.77 | | |
| Power (mW) | <= 16, tt | 13.27 | | |
| Power-down current (uA) | <= 2, ff_hot | | | 0.198 |
| Wake-up to within 1 dB (ns) | <= 200 | 29.0 | 74.0 | 37.0 |
| Slowest bias start-up (ns) | <= 200 | 100.1 | 141.5 | 74.0 |
| Cherry-Hooper phase margin (deg) | >= 45 | 101.9 | 99.4 | 106.3 |
| Model against transistor gain (dB, model) | <= 0.5 | 0.012 | 0.018 | 0.005 |
| IIP3 (dBm, model, stretch) | >= 0 | 3.71 | -1.00 | 4.86 |

The mismatch rows run 8 fixed-seed samples at tt. The conversion gain spans
12.59 to 12.98 dB and P1dB -11.52 to -11.00 dBm. The stretch row IIP3 is
printed and gates nothing. It is missed at ss_cold, and the transistors'
own two-tone IIP3 (`make iip3`, outside CI) is -1.59, -4.96 and +0.94 dBm at
tt, ss_cold and ff_hot. The datasheet, section 5, says why the model reads
higher.

The project keeps rows of its own, from the design review and the
quadrature pair. Their figures, from the same run, are listed below.

| Row | Limit | Figure |
|---|---|---|
| Conversion gain at ff, 85 C, 1.62 V (dB) | >= 8 | 9.57 |
| Conversion gain there, 8 mismatch samples (dB) | >= 8 | 9.23 to 9.82 |
| Worst V_DS - V_DSsat at -13 dBm, ff, 85 C, 1.62 V (mV) | >= 50 | 61.3 |
| Worst V_DS - V_DSsat at -13 dBm (mV) | >= 50 | 60.2 at ss_cold, 97.7 at ff_hot |
| Image rejection of the I/Q pair, 8 mismatch samples a corner (dB) | >= 30 | 36.8 to 50.2 at tt, 28.4 to 43.1 at ss_cold, 33.2 to 47.2 at ff_hot |
| Supply current with pd left open from vdd/2, ff_hot (uA) | <= 2 | 0.209 |
| Largest channel-terminal voltage on the RF and LO devices, ff_hot (V) | <= 1.98 | 1.11 awake, 0.40 powered down |
| res_high_po and res_generic_po noise against 4kT/R | 0.98 to 1.02 | 1.00 and 1.00 |

The gate of the quad reaches 2.34 V above the substrate at ff_hot while the
LO runs, because vlo sits near vdd. That figure is printed as gate_bulk_v and
discussed in the design review (D2).

The drawn cells have configurations of their own, each with one bench on
that cell. Both show zero DRC errors in the kit's KLayout deck and in
Magic's full rules, and an LVS match, in the same CI run, and the planted
layout and schematic faults of lo_quad are caught by LVS.

| Cell | Size (um) | Row | Limit | Worst of tt, ss_cold, ff_hot |
|---|---|---|---|---|
| lo_quad | 23.7 x 7.4 | Switch on-resistance at the LO peak (ohm) | <= 50 | 40.4 |
| if_amplifier | 50.9 x 56.3 | Mixer current to IF pins at 40 MHz (dBohm) | >= 55 | 58.4 |
| if_amplifier | | -3 dB bandwidth of that response (MHz) | >= 200 | 308 |

Over the crossings of the specification's ranges (ss at -40 C and ff at
85 C, each with both supplies and with both passive corners), run once
outside CI before the bias generator was enlarged for I/Q matching, the
conversion gain spans 9.62 dB (ff, 85 C, 1.62 V, res and cap low) to
14.81 dB (ss, -40 C, 1.98 V, res and cap high). About 2 dB of that spread
comes from the supply, because the IF currents follow it. The design review,
section 2, gives every crossing and the mismatch runs at ss_cold and at ff,
85 C, 1.62 V.

The specification asks for no logic, so the project has no OpenROAD flow.
The pd path is transistors inside bias_generator.

![lo_quad](doc/figures/lo_quad.png)
![if_amplifier](doc/figures/if_amplifier.png)

The two layout pictures are made by `make figures` (layout/figures.py) from
the GDS that layout/build.py builds. The datasheet curves are made by
`make plots` (doc/plots.py) from runs that it names.

## 2. Use

The main job runs the conversion bench (gain and power) at the typical
corner:

    make conversion

The tests run the measurement tests and then `signoff run` on every
configuration in signoff/:

    make test

Any other bench runs at one corner with `make bench BENCH=function
CORNER=ss_cold`. `make iip3` runs the transistor two-tone bench at the three
corners, and `make plots` remakes the datasheet curves. Neither is part of
CI.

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
| circuits/ | one SPICE subcircuit a leaf block, birlo.spice with the core and macro levels |
| benches/ | ngspice testbenches, one a bench of a signoff configuration |
| measure/ | Python measurements that the benches call, with their tests |
| model/ | Verilog-A model and the model bench that fits and runs it |
| layout/ | klayout.db script of the drawn cells, and their pictures |
| signoff/ | birlo.toml, lo_quad.toml, if_amplifier.toml, the copied limits, and the pending list |
| tests/faults/ | planted faults, applied by `signoff run` to a copy |
| doc/ | datasheet, design review record, design failures, figures and their script |

## 5. CI run times

A whole .ci/run on a fresh clone with 8 cores took about 14 minutes: 21 s of
measurement tests, 714 s for the spec check of signoff/birlo.toml and 49 s
for its two planted faults, and under 20 s for each drawn cell's
configuration (DRC, LVS, extraction, its own bench and its faults). The
table below gives the wall time of each bench run of signoff/birlo.toml in
that run, read from the file times of its run folder, with up to 8 runs in
parallel. The extracted cells simulate every finger as a device of its own,
so each run takes about three times as long as on the schematic.

| Bench | Runs | Wall time per run (s) |
|---|---|---|
| conversion | 3 corners, ff 1.62 V, 16 mismatch samples | 43 to 59 |
| compression | 3 corners, 8 mismatch samples | 62 to 82 |
| bandwidth | 3 corners | 100 to 110 |
| function | 3 corners | 84 to 96 |
| noise | tt | 46 |
| powerdown | ff_hot | 98 |
| startup | 3 corners | 37 to 40 |
| stability | 3 corners | 1 to 2 |
| headroom | ss_cold, ff_hot, ff 1.62 V | 43 to 48 |
| quadrature | 3 corners, 8 mismatch samples each | 97 to 112 |
| model | 3 corners | 128 to 134 |

## 6. Open rows

One row stands unmet and is listed in signoff/pending with its best figure.
The image rejection of the quadrature pair misses 30 dB at ss_cold in two of
eight mismatch samples (worst 28.4 dB). Each macro has its own bias
generator, and their mismatch moves one macro's transconductor current and
quad operating point against the other's. Four attempts are recorded in the
design failures, section 1.11. The stretch row IIP3 on the model is missed at
ss_cold (-1.00 dBm) and gates nothing.
