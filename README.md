# Birlo

Birlo is a 2.4 GHz double-balanced downconversion mixer hard macro on SKY130
for a duty-cycled receiver. It converts 2.44 GHz RF to a 40 MHz IF with about
10.8 dB of conversion gain at tt (schematic, CI run of section 1), runs from
one 1.8 V supply, and has a power-down pin with a bounded wake-up.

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
switching state, so it leaves out noise folded from the LO harmonics.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain, woken from power-down (dB) | >= 8 | 12.92 | 12.68 | 11.39 |
| Conversion gain (dB) | >= 8 | 12.90 | 12.66 | 11.37 |
| IF -3 dB bandwidth (MHz) | >= 150 | 329 | 298 | 366 |
| Input P1dB (dBm) | >= -15 | -11.37 | -14.27 | -8.80 |
| DSB noise figure estimate (dB) | <= 15, tt | 13.74 | | |
| Power (mW) | <= 16, tt | 13.35 | | |
| Power-down current (uA) | <= 2, ff_hot | | | 0.106 |
| Wake-up to within 1 dB (ns) | <= 200 | 28.0 | 30.5 | 36.5 |
| Slowest bias start-up (ns) | <= 200 | 95.7 | 143.7 | 67.1 |
| Cherry-Hooper phase margin (deg) | >= 45 | 101.9 | 99.4 | 106.2 |

The mismatch rows run 8 fixed-seed samples at tt. The conversion gain spans
12.52 to 12.99 dB and P1dB -11.53 to -10.99 dBm.

The project keeps rows of its own, from the design review. Their figures,
from the same run, are listed below.

| Row | Limit | Figure |
|---|---|---|
| Conversion gain at ff, 85 C, 1.62 V (dB) | >= 8 | 9.62 |
| Conversion gain there, 8 mismatch samples (dB) | >= 8 | 9.29 to 9.90 |
| Worst V_DS - V_DSsat at -13 dBm, ff, 85 C, 1.62 V (mV) | >= 50 | 69.9 |
| Worst V_DS - V_DSsat at -13 dBm (mV) | >= 50 | 64.8 at ss_cold, 75.8 at ff_hot |
| Supply current with pd left open from vdd/2, ff_hot (uA) | <= 2 | 0.117 |
| Largest channel-terminal voltage on the RF and LO devices, ff_hot (V) | <= 1.98 | 1.60 awake, 0.40 powered down |
| res_high_po and res_generic_po noise against 4kT/R | 0.98 to 1.02 | 1.00 and 1.00 |

The gate of the quad reaches 2.34 V above the substrate at ff_hot while the
LO runs, because vlo sits near vdd. That figure is printed as gate_bulk_v and
discussed in the design review (D2).

The drawn cells have configurations of their own, each with one bench on
that cell. Both show zero DRC errors in the kit's KLayout deck and in
Magic's full rules, and an LVS match, in the same CI run.

| Cell | Size (um) | Row | Limit | Worst of tt, ss_cold, ff_hot |
|---|---|---|---|---|
| lo_quad | 23.7 x 7.4 | Switch on-resistance at the LO peak (ohm) | <= 50 | 40.4 |
| if_amplifier | 50.9 x 56.3 | Mixer current to IF pins at 40 MHz (dBohm) | >= 55 | 58.4 |
| if_amplifier | | -3 dB bandwidth of that response (MHz) | >= 200 | 308 |

Over the crossings of the specification's ranges (ss at -40 C and ff at
85 C, each with both supplies and with both passive corners), run once
outside CI on the same netlists, the conversion gain spans 9.62 dB (ff,
85 C, 1.62 V, res and cap low) to 14.81 dB (ss, -40 C, 1.98 V, res and cap
high). About 2 dB of that spread comes from the supply, because the IF
currents follow it. The design review, section 2, gives every crossing and
the mismatch runs at ss_cold and at ff, 85 C, 1.62 V.

The model rows (model agreement and IIP3), the model fault and the
datasheet are not built yet. They stand in signoff/pending.

![lo_quad](doc/figures/lo_quad.png)
![if_amplifier](doc/figures/if_amplifier.png)

The two layout pictures are made by `make figures` (layout/figures.py) from
the GDS that layout/core.py builds.

## 2. Use

The main job runs the conversion bench (gain and power) at the typical
corner:

    make conversion

The tests run the measurement tests and then `signoff run` on every
configuration in signoff/:

    make test

Any other bench runs at one corner with `make bench BENCH=function
CORNER=ss_cold`.

## 3. Tools

The project needs ngspice, Magic and netgen (which signoff runs for
extraction and LVS), KLayout, the SKY130 PDK under $PDK_ROOT, Python 3 with
numpy, scipy, pytest and the klayout module, and `signoff`, the sign-off
tool that judges every row. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending.
.ci/run installs the Python packages and make and patch where they are
missing, checks that signoff, ngspice, magic, netgen and klayout exist, and
calls `make test`, which builds the layout before the sign-off.

## 4. Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a leaf block, birlo.spice with the core and macro levels |
| benches/ | ngspice testbenches, one a bench of a signoff configuration |
| measure/ | Python measurements that the benches call, with their tests |
| layout/ | klayout.db script of the drawn cells, and their pictures |
| signoff/ | birlo.toml, lo_quad.toml, if_amplifier.toml, the copied limits, and the pending list |
| tests/faults/ | planted faults, applied by `signoff run` to a copy |
| doc/ | design review record, design failures and figures |

## 5. CI run times

A whole .ci/run on a fresh clone with 8 cores took about 7 minutes: 11 s of
measurement tests, 326 s for the spec check of signoff/birlo.toml and 44 s
for its planted fault, and under 20 s for each drawn cell's configuration
(DRC, LVS, extraction, its own bench and its layout faults). The table below
gives the wall time of each bench run of signoff/birlo.toml in that run,
read from the file times of its run folder, with up to 8 runs in parallel.
The extracted cells simulate every finger as a device of its own, so each
run takes about three times as long as on the schematic.

| Bench | Runs | Wall time per run (s) |
|---|---|---|
| conversion | 3 corners, ff 1.62 V, 16 mismatch samples | 41 to 51 |
| compression | 3 corners, 8 mismatch samples | 58 to 65 |
| bandwidth | 3 corners | 86 to 94 |
| function | 3 corners | 76 to 78 |
| noise | tt | 46 |
| powerdown | ff_hot | 69 |
| startup | 3 corners | 35 to 40 |
| stability | 3 corners | 1 to 2 |
| headroom | ss_cold, ff_hot, ff 1.62 V | 45 to 48 |
