Birlo bias start-up bench
* ----------------------------------------------------------------------------
* startup.sp   Bias settling after supply ramp and pd pulses
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Supply and power-down stimulus
* ----------------------------------------------------------------------------

* The ramp is short because settling counts from the 50% point of the supply,
* so a slow ramp would time the ramp rather than the bias.
vsupply  supply_emf 0      pwl(0 0 100n {vdd})
rsupply  supply_emf vdd    0.2

* pd pulses of 20, 100 and 1000 ns with 1 ns edges. Each wake-up runs for
* about 600 ns, which holds a 200 ns start-up and the 100 ns final window
* with room to spare.
vpd      pd_emf     0      pwl(0 0  1.5u 0  1.501u {vdd}  1.521u {vdd}  1.522u 0
+                                   2.1u 0  2.101u {vdd}  2.201u {vdd}  2.202u 0
+                                   2.8u 0  2.801u {vdd}  3.801u {vdd}  3.802u 0)
rpd      pd_emf     pd     200

* ----------------------------------------------------------------------------
* Whole macro
* ----------------------------------------------------------------------------
* Every block loads the bias generator as built. RF and LO pins rest on the
* 50 ohm of their sources, so the quad sits at its crossing.

rsrcp    rfp        0      50
rsrcn    rfn        0      50
rlop     lop        0      50
rlon     lon        0      50

xdut     rfp rfn lop lon ifp ifn pd vdd 0 birlo
cload    ifp        ifn    2p

* ----------------------------------------------------------------------------
* Lone resistors
* ----------------------------------------------------------------------------
* Copies of R_S (gm pair), R_S1 (IF stage 1) and R_B (beta multiplier) give
* their resistance at this corner, so that the bias currents can be read from
* the drops across the drawn resistors. Devices of drawn cells are renumbered
* by extraction, but their nets keep their names.

irs      0          nrs    1m
xrs      nrs        0      sky130_fd_pr__res_generic_po w=2 l=1.44
irs1     0          nrs1   1m
xrs1     nrs1       0      0 sky130_fd_pr__res_high_po w=2.85 l=1.45
irb      0          nrb    10u
xrb      nrb        0      0 sky130_fd_pr__res_high_po w=2.85 l=15.55

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The bias currents are the transconductor tail and the IF stage-1 tail, both
* on ngm, and the beta multiplier's R_B branch.

* Gear integration, because trapezoidal steps ring in the supply current.
* No LO runs, so steps of at most 0.5 ns follow the 1 ns pd edges and
* read the slowest start-up within 0.2 ns of 0.2 ns steps.
.option method=gear

* The macro is extracted flat, so an inner net is named by its whole path
* (xcore_xsig_mixp for xcore/xsig/mixp).

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(nrs) v(nrs1) v(nrb) v(xdut.xcore_xsig_xgm_sp) v(xdut.xcore_xsig_xgm_sn) v(xdut.xcore_xsig_xgm_tail) v(xdut.xcore_xsig_xif_s1p) v(xdut.xcore_xsig_xif_s1n) v(xdut.xcore_xsig_xif_tail1) v(xdut.xcore_xbias_nsource)
tran 0.5n 4.4u 0 0.5n
let r_s    = mean(v(nrs)) / 1m
let r_s1   = mean(v(nrs1)) / 1m
let r_b    = mean(v(nrb)) / 10u
let supply = v(vdd)
let pd     = v(pd)
let i_ngm  = (v(xdut.xcore_xsig_xgm_sp) + v(xdut.xcore_xsig_xgm_sn) - 2 * v(xdut.xcore_xsig_xgm_tail)) / r_s
let i_tail1  = (v(xdut.xcore_xsig_xif_s1p) + v(xdut.xcore_xsig_xif_s1n) - 2 * v(xdut.xcore_xsig_xif_tail1)) / r_s1
let i_core = v(xdut.xcore_xbias_nsource) / r_b
wrdata startup.txt supply pd i_ngm i_tail1 i_core
.endc

.endc

.end
