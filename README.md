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
Every block is simulated from its schematic, because no block is drawn yet.
The noise figure is a .noise estimate with the quad held in each switching
state, so it leaves out noise folded from the LO harmonics.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain, woken from power-down (dB) | >= 8 | 10.83 | 10.77 | 9.64 |
| Conversion gain (dB) | >= 8 | 10.81 | 10.75 | 9.62 |
| IF -3 dB bandwidth (MHz) | >= 150 | 344 | 313 | 382 |
| Input P1dB (dBm) | >= -15 | -10.96 | -13.95 | -8.43 |
| DSB noise figure estimate (dB) | <= 15, tt | 13.59 | | |
| Power (mW) | <= 16, tt | 13.12 | | |
| Power-down current (uA) | <= 2, ff_hot | | | 0.116 |
| Wake-up to within 1 dB (ns) | <= 200 | 28.0 | 29.5 | 38.5 |
| Slowest bias start-up (ns) | <= 200 | 47.9 | 48.4 | 47.5 |
| Cherry-Hooper phase margin (deg) | >= 45 | 90.0 | 87.9 | 92.4 |

The mismatch rows run 8 fixed-seed samples at tt. The conversion gain spans
10.15 to 10.97 dB and P1dB -11.00 to -10.55 dBm.

The project keeps rows of its own, from the design review. Their figures,
from the same run, are listed below.

| Row | Limit | Figure |
|---|---|---|
| Supply current with pd left open from vdd/2, ff_hot (uA) | <= 2 | 0.127 |
| Largest channel-terminal voltage on the RF and LO devices, ff_hot (V) | <= 1.98 | 1.58 awake, 0.59 powered down |
| Worst V_DS - V_DSsat at -13 dBm (mV) | >= 50 | 68.5 at ss_cold, 74.1 at ff_hot |
| res_high_po and res_generic_po noise against 4kT/R | 0.98 to 1.02 | 1.00 and 1.00 |

The gate of the quad reaches 2.35 V above the substrate at ff_hot in
power-down while the LO runs. That figure is printed as gate_bulk_v and
discussed in the design review.

The model rows (model agreement and IIP3), the layouts of lo_quad and
if_amplifier, the layout and model faults and the datasheet are not built
yet. They stand in signoff/pending.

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

The project needs ngspice, the SKY130 PDK under $PDK_ROOT, Python 3 with
numpy, scipy and pytest, and `signoff`, the sign-off tool that judges every
row. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
.ci/run installs the Python packages and make and patch where they are
missing, checks that signoff and ngspice exist, and calls `make test`.

## 4. Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a leaf block, birlo.spice with the core and macro levels |
| benches/ | ngspice testbenches, one a bench of signoff/birlo.toml |
| measure/ | Python measurements that the benches call, with their tests |
| signoff/ | birlo.toml, the copied limits, and the pending list |
| tests/faults/ | planted faults, applied by `signoff run` to a copy |
| doc/ | design review record and design failures |

## 5. CI run times

A whole .ci/run on a fresh clone with 8 cores took about 2 minutes: 13 s of
measurement tests, 80 s for the spec check and 12 s for the planted fault.
The table below gives the wall time of each bench run in that run, read from
the file times of its run folder, with up to 8 runs in parallel.

| Bench | Runs | Wall time per run (s) |
|---|---|---|
| conversion | 3 corners, 8 mismatch samples | 12 to 14 |
| compression | 3 corners, 8 mismatch samples | 18 to 21 |
| bandwidth | 3 corners | 27 to 30 |
| function | 3 corners | 21 to 27 |
| noise | tt | 12 |
| powerdown | ff_hot | 18 |
| startup | 3 corners | 8 to 9 |
| stability | 3 corners | 1 |
| headroom | ss_cold, ff_hot | 10 to 11 |
