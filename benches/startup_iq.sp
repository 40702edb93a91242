Birlo quadrature pair bias start-up bench
* ----------------------------------------------------------------------------
* startup_iq.sp   Pair bias settling after supply ramp and pd pulses
* ----------------------------------------------------------------------------

.include ../circuits/birlo_iq.spice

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
* Both paths load the shared bias generator as built. RF and LO pins rest on
* the 50 ohm of their sources, so both quads sit at their crossing.

rsrcp    rfp        0      50
rsrcn    rfn        0      50
rloip    loip       0      50
rloin    loin       0      50
rloqp    loqp       0      50
rloqn    loqn       0      50

xdut     rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn pd vdd 0 birlo_iq
cloadi   ifip       ifin   2p
cloadq   ifqp       ifqn   2p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The bias currents of each path are read in blocks that stay schematics:
* the transconductor tail (ngm) and the two buffer sinks (nif), then the beta
* multiplier's PMOS diode.

* Gear integration, because trapezoidal steps ring in the supply current.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) @m.xdut.xcore.xsigi.xgm.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsigi.xbuf.xmsp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsigi.xbuf.xmsn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsigq.xgm.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsigq.xbuf.xmsp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsigq.xbuf.xmsn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbias.xcore_p2.msky130_fd_pr__pfet_01v8[id]
tran 0.2n 4.4u 0 0.2n
let supply   = v(vdd)
let pd       = v(pd)
let i_ngm_i  = @m.xdut.xcore.xsigi.xgm.xmt.msky130_fd_pr__nfet_01v8[id]
let i_nif_i  = @m.xdut.xcore.xsigi.xbuf.xmsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xsigi.xbuf.xmsn.msky130_fd_pr__nfet_01v8[id]
let i_ngm_q  = @m.xdut.xcore.xsigq.xgm.xmt.msky130_fd_pr__nfet_01v8[id]
let i_nif_q  = @m.xdut.xcore.xsigq.xbuf.xmsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xsigq.xbuf.xmsn.msky130_fd_pr__nfet_01v8[id]
let i_core   = abs(@m.xdut.xcore.xbias.xcore_p2.msky130_fd_pr__pfet_01v8[id])
wrdata startup.txt supply pd i_ngm_i i_nif_i i_ngm_q i_nif_q i_core
.endc

.end
