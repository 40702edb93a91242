Birlo saturation margin of the signal path at -13 dBm
* ----------------------------------------------------------------------------
* headroom.sp   V_DS - V_DSsat of every saturated device
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param prf_dbm  = -13
.param vrf_side = {sqrt(200 * 1e-3 * pwr(10, prf_dbm / 10))}
.param frf      = 2.44e9
.param flo      = 2.40e9

vsup  vdd   0     {vdd}

vrfp  emfp  0     sin(0 {vrf_side} {frf} 0 0 0)
vrfn  emfn  0     sin(0 {vrf_side} {frf} 0 0 180)
rsrcp emfp  rfp   50
rsrcn emfn  rfn   50

vlop  lemfp 0     sin(0 0.4 {flo} 0 0 0)
vlon  lemfn 0     sin(0 0.4 {flo} 0 0 180)
rlop  lemfp lop   50
rlon  lemfn lon   50

vpd   pdin  0     0
rpd   pdin  pd    200

* ----------------------------------------------------------------------------
* Device under test and IF load
* ----------------------------------------------------------------------------

xdut  rfp rfn lop lon ifp ifn pd vdd 0 birlo
cload ifp   ifn   2p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Margins are kept from 100 ns on, one whole IF period of 25 ns. The quad
* columns come last, because the post script judges them only at the LO
* crossings, where the quad must stay saturated.

.control
set wr_singlescale
set wr_vecnames
save v(xdut.gatep) v(xdut.gaten) @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xgm.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xif.xm1p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xif.xm1p.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xif.xm1n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xif.xm1n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xif.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xif.xmt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xif.xm2p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xif.xm2p.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xif.xm2n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xif.xm2n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xif.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xif.xmt2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xbuf.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xbuf.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xquad.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xquad.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 125n 100n 5p
let lo = v(xdut.gatep) - v(xdut.gaten)
let gm1 = @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let gm2 = @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let gm_tail = @m.xdut.xcore.xgm.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xgm.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let if1p = @m.xdut.xcore.xif.xm1p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xif.xm1p.msky130_fd_pr__nfet_01v8[vdsat]
let if1n = @m.xdut.xcore.xif.xm1n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xif.xm1n.msky130_fd_pr__nfet_01v8[vdsat]
let if1_tail = @m.xdut.xcore.xif.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xif.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let if2p = @m.xdut.xcore.xif.xm2p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xif.xm2p.msky130_fd_pr__nfet_01v8[vdsat]
let if2n = @m.xdut.xcore.xif.xm2n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xif.xm2n.msky130_fd_pr__nfet_01v8[vdsat]
let if2_tail = @m.xdut.xcore.xif.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xif.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
let follower_p = @m.xdut.xcore.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let follower_n = @m.xdut.xcore.xbuf.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xbuf.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sink_p = @m.xdut.xcore.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let sink_n = @m.xdut.xcore.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
let quad1 = @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let quad2 = @m.xdut.xcore.xquad.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let quad3 = @m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let quad4 = @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[vdsat]
wrdata headroom.txt lo gm1 gm2 gm_tail if1p if1n if1_tail if2p if2n if2_tail follower_p follower_n sink_p sink_n quad1 quad2 quad3 quad4
.endc

.end
