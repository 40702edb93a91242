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

* pd pulses of 20, 100 and 1000 ns with 1 ns edges
vpd      pd_emf     0      pwl(0 0  3u 0  3.001u {vdd}  3.021u {vdd}  3.022u 0
+                                   4u 0  4.001u {vdd}  4.101u {vdd}  4.102u 0
+                                   5u 0  5.001u {vdd}  6.001u {vdd}  6.002u 0)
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
* Run
* ----------------------------------------------------------------------------
* The bias currents are read in blocks that stay schematics: the transconductor
* tail (ngm), the two buffer sinks (nif) and the beta multiplier's PMOS diode.

* Gear integration, because trapezoidal steps ring in the supply current.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) @m.xdut.xcore.xsig.xgm.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsig.xbuf.xmsp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsig.xbuf.xmsn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xcore_p2.msky130_fd_pr__pfet_01v8[id]
tran 0.2n 7u 0 0.2n
let supply = v(vdd)
let pd     = v(pd)
let i_ngm  = @m.xdut.xcore.xsig.xgm.xmt.msky130_fd_pr__nfet_01v8[id]
let i_nif  = @m.xdut.xcore.xsig.xbuf.xmsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xsig.xbuf.xmsn.msky130_fd_pr__nfet_01v8[id]
let i_core = abs(@m.xdut.xcore.xbias.xcore_p2.msky130_fd_pr__pfet_01v8[id])
wrdata startup.txt supply pd i_ngm i_nif i_core
.endc

.end
